loop_overload: recovery without RST_N from an input past the stable range
.include cells/loris_int1.spice
.include cells/loris_int2.spice
.include cells/loris_top.spice

* normal mode: the overload (differential, +0.5 or -0.5 V) for the first 50 clocks after RST_N,
* then -0.15 V. The count starts 32 clocks after the input returns, so a loop that has recovered
* gives the loop_normal count.
.param overload = 0.5
.param count_first = 83
.param count_last = 210
.param shift_clocks = 0
.include benches/loop_window.inc
.param treturn = {trst + 50*tclk}
vtest test 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
vinp inp_src 0 pwl(0 {vcm + overload/2} {treturn} {vcm + overload/2} {treturn + 10n} {vcm - 0.075})
rinp inp_src inp 1k
vinn inn_src 0 pwl(0 {vcm - overload/2} {treturn} {vcm - overload/2} {treturn + 10n} {vcm + 0.075})
rinn inn_src inn 1k
.end
