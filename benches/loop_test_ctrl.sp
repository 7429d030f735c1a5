loop_test_ctrl: loop_test with the test controller beside the loop through d_cosim, its serial count against the bench's count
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

* test controller beside the loop, short window; its serial count takes 11 clocks after the window
vlong long 0 0
.model loris_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/loris_ctrl_cosim.vvp"]
.include benches/ctrl_cosim.inc
.param shift_clocks = 12

.include benches/loop_window.inc
.include benches/ctrl_readout.inc

* the serial count against the bench's own count of BS
.control
if serial_read = 1 & loop_ran = 1
  let serial_count_error = abs(ctrl_count - ones)
  echo "serial_count_error = $&serial_count_error"
end
.endc
.end
