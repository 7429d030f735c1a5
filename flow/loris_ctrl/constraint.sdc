# loris_ctrl at 1.024 MHz
current_design loris_ctrl

set clk_period 976.5625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# BS is registered on the falling CLK edge in the analog part and valid 10 ns after it
set_input_delay -clock clk -clock_fall -max 10 [get_ports bs]
set_input_delay -clock clk -clock_fall -min 0 [get_ports bs]

# tester inputs and outputs, a fifth of the period either side
set tester_delay [expr {0.2 * $clk_period}]
set_input_delay -clock clk $tester_delay [get_ports {rst_n test long_window}]
set_output_delay -clock clk $tester_delay [get_ports {sdo sdo_valid}]
set_load 0.01 [get_ports {sdo sdo_valid}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n test long_window bs}]

# 5% on every delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
