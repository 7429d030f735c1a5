loop_normal: whole modulator from power-up, -0.15 V differential DC at the pins
.include cells/loris_int1.spice
.include cells/loris_int2.spice
.include cells/loris_top.spice

* normal mode; each input through 1 kOhm
vtest test 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
vinp inp_src 0 {vcm - 0.075}
rinp inp_src inp 1k
vinn inn_src 0 {vcm + 0.075}
rinn inn_src inn 1k

.param count_first = 33
.param count_last = 160
.param shift_clocks = 0
.include benches/loop_window.inc
.end
