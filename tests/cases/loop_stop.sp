loop_stop: whole modulator at tt with mismatch sample 8, through the supply ramp and the first clock edges
* Reproduction of the whole-loop simulator stop (make loop-stop), a few seconds of run time.
* A correct simulator runs to 2.6 us and prints "loop_stop_reached_end = 1". ngspice-45 stops at
* 0.44 us, while the supply ramps and before the first CLK edge, with "Timestep too small" at node
* inp, and prints "loop_stop_reached_end = 0" and the time. Mismatch sample 2, which stopped at the
* first rising CLK edge with the earlier clock generator and OTAs, now runs through.

* corner header and OSDI models come from the make target, for the kit under PDK_ROOT
.include ../../build/loop_stop/header.spice
.option seed=8 reltol=1e-4 method=gear
.temp 27
.param vdd = 1.2
.param vcm = 0.35
.param vrefp = 0.55
.param vrefn = 0.15

.include ../../cells/loris_bias.spice
.include ../../cells/loris_clkgen.spice
.include ../../cells/loris_testref.spice
.include ../../cells/loris_comparator.spice
.include ../../cells/loris_int1_sc.spice
.include ../../cells/loris_ota1.spice
.include ../../cells/loris_int2_sc.spice
.include ../../cells/loris_ota2.spice
.include ../../cells/loris_int1.spice
.include ../../cells/loris_int2.spice
.include ../../cells/loris_top.spice

* loop_test's stimulus: test mode, SEL = 01, pins at VCM
vtest test 0 {vdd}
vsel1 sel1 0 0
vsel0 sel0 0 {vdd}
rinp inp vcm 1k
rinn inn vcm 1k

.option reltol=1e-3
.param tclk = 976.5625n
.param tstart = 2u
.param trst = {tstart + 10.5*tclk}
.param tend = 2.6u
.csparam tend = {tend}

vsupply vdd 0 pwl(0 0 1u {vdd})
vground vss 0 0
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 10
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 10
vvcm_src vcm_src 0 {vcm}
rvcm vcm_src vcm 10
vclk clk_src 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {trst} 0 {trst + 1n} {vdd})
rrst rst_src rst_n 1k
cbs bs vss 10f

xdut vdd vss clk inp inn vrefp vrefn vcm rst_n test sel1 sel0 bs loris_top

.control
set num_threads=1
save bs clk
tran 10n $&tend 0 50n
let tlast = time[length(time) - 1]
if tlast < tend - 1n
  echo "loop_stop_reached_end = 0"
  echo "loop_stop_time = $&tlast"
else
  echo "loop_stop_reached_end = 1"
end
.endc
.end
