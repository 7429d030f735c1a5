loop_test: whole modulator from power-up, test mode at +half scale
.include cells/loris_int1.spice
.include cells/loris_int2.spice
.include cells/loris_top.spice

* test mode, SEL = 01; the analog inputs idle at VCM through the pins
vtest test 0 {vdd}
vsel1 sel1 0 0
vsel0 sel0 0 {vdd}
rinp inp vcm 1k
rinn inn vcm 1k

.param count_first = 33
.param count_last = 160

.param shift_clocks = 0
.include benches/loop_window.inc
.end
