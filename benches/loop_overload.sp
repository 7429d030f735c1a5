loop_overload: recovery from an input past the stable range, without RST_N
.include cells/loris_int1.spice
.include cells/loris_int2.spice
.include cells/loris_top.spice

* normal mode: +0.5 V differential for 50 clocks, -0.5 V for 50, then -0.15 V
.param count_first = 133
.param count_last = 260
.include benches/loop_window.inc
.param tminus = {tstart + 61*tclk}
.param tback = {tminus + 50*tclk}
vtest test 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
vinp inp_src 0 pwl(0 {vcm + 0.25} {tminus} {vcm + 0.25} {tminus + 10n} {vcm - 0.25}
+ {tback} {vcm - 0.25} {tback + 10n} {vcm - 0.075})
rinp inp_src inp 1k
vinn inn_src 0 pwl(0 {vcm - 0.25} {tminus} {vcm - 0.25} {tminus + 10n} {vcm + 0.25}
+ {tback} {vcm + 0.25} {tback + 10n} {vcm + 0.075})
rinn inn_src inn 1k

.end
