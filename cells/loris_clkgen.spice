* loris_clkgen: phases, DAC selects, test decode, reset and bitstream flop
.subckt loris_clkgen VDD VSS CLK RST_N READY TEST SEL1 SEL0 Q QB
+ P1 P1B P1D P2 P2D CLKC DP DN SIN TH TL TS RST RSTB BS

* clock input
xclk_b clk_b CLK VDD VSS sg13g2_inv_1 $ one gate load
xclk_t clk_t clk_b VDD VSS sg13g2_inv_1 $ one gate load

* Each phase starts only once the other phase's delayed line and its selects are low at the pins,
* so the non-overlap holds whatever the loads on those lines are.
xp1_set p1_set clk_b P2D busy2 VDD VSS sg13g2_nor3_1 $ drives one buffer
xp1_int p1_int p1_set VDD VSS sg13g2_buf_1 $ delay line, drivers and CLKC buffer
xp1_drv P1 p1_int VDD VSS sg13g2_buf_1 $ 50 to 150 fF of switch gates in 1 to 2 ns
xp1b_drv P1B p1_int VDD VSS sg13g2_inv_1 $ same load and edges as P1
xclkc_drv CLKC p1_int VDD VSS sg13g2_buf_1 $ comparator clock inverter and short wire

xp2_set p2_set clk_t P1D busy1 VDD VSS sg13g2_nor3_1 $ drives one buffer
xp2_int p2_int p2_set VDD VSS sg13g2_buf_1 $ delay line and driver
xp2_drv P2 p2_int VDD VSS sg13g2_buf_1 $ 50 to 150 fF of switch gates in 1 to 2 ns

* phase 1 bottom-plate delay
* Ten sd3 gates give 3.6 ns at tt and keep P1D and the selects inside 3 to 5 ns at both corners,
* because their long-channel stages vary less with process than plain buffers do.
xd1_1 d1_1 p1_int VDD VSS sg13g2_dlygate4sd3_1 $ sd3: about 0.36 ns a gate
xd1_2 d1_2 d1_1 VDD VSS sg13g2_dlygate4sd3_1 $ sd3: about 0.36 ns a gate
xd1_3 d1_3 d1_2 VDD VSS sg13g2_dlygate4sd3_1 $ sd3: about 0.36 ns a gate
xd1_4 d1_4 d1_3 VDD VSS sg13g2_dlygate4sd3_1 $ sd3: about 0.36 ns a gate
xd1_5 d1_5 d1_4 VDD VSS sg13g2_dlygate4sd3_1 $ sd3: about 0.36 ns a gate
xd1_6 d1_6 d1_5 VDD VSS sg13g2_dlygate4sd3_1 $ sd3: about 0.36 ns a gate
xd1_7 d1_7 d1_6 VDD VSS sg13g2_dlygate4sd3_1 $ sd3: about 0.36 ns a gate
xd1_8 d1_8 d1_7 VDD VSS sg13g2_dlygate4sd3_1 $ sd3: about 0.36 ns a gate
xd1_9 d1_9 d1_8 VDD VSS sg13g2_dlygate4sd3_1 $ sd3: about 0.36 ns a gate
xd1_10 d1_10 d1_9 VDD VSS sg13g2_dlygate4sd3_1 $ sd3: about 0.36 ns a gate
xd1_11 d1_11 d1_10 VDD VSS sg13g2_dlygate4sd3_1 $ sd3: about 0.36 ns a gate
xp1d_drv P1D d1_10 VDD VSS sg13g2_buf_1 $ 50 to 150 fF of switch gates in 1 to 2 ns

* The select window opens two gates before the P1D tap and closes one gate after it, so every
* select covers its P1D or P2D pulse with a few hundred picoseconds to spare at each end.
xw1 win1 d1_8 d1_11 VDD VSS sg13g2_or2_1 $ four select gates

* phase 2 bottom-plate delay
xd2_1 d2_1 p2_int VDD VSS sg13g2_dlygate4sd3_1 $ sd3: about 0.36 ns a gate
xd2_2 d2_2 d2_1 VDD VSS sg13g2_dlygate4sd3_1 $ sd3: about 0.36 ns a gate
xd2_3 d2_3 d2_2 VDD VSS sg13g2_dlygate4sd3_1 $ sd3: about 0.36 ns a gate
xd2_4 d2_4 d2_3 VDD VSS sg13g2_dlygate4sd3_1 $ sd3: about 0.36 ns a gate
xd2_5 d2_5 d2_4 VDD VSS sg13g2_dlygate4sd3_1 $ sd3: about 0.36 ns a gate
xd2_6 d2_6 d2_5 VDD VSS sg13g2_dlygate4sd3_1 $ sd3: about 0.36 ns a gate
xd2_7 d2_7 d2_6 VDD VSS sg13g2_dlygate4sd3_1 $ sd3: about 0.36 ns a gate
xd2_8 d2_8 d2_7 VDD VSS sg13g2_dlygate4sd3_1 $ sd3: about 0.36 ns a gate
xd2_9 d2_9 d2_8 VDD VSS sg13g2_dlygate4sd3_1 $ sd3: about 0.36 ns a gate
xd2_10 d2_10 d2_9 VDD VSS sg13g2_dlygate4sd3_1 $ sd3: about 0.36 ns a gate
xd2_11 d2_11 d2_10 VDD VSS sg13g2_dlygate4sd3_1 $ sd3: about 0.36 ns a gate
xp2d_drv P2D d2_10 VDD VSS sg13g2_buf_1 $ 50 to 150 fF of switch gates in 1 to 2 ns
xw2 win2 d2_8 d2_11 VDD VSS sg13g2_or2_1 $ two select gates

* DAC selects from the comparator latch
* Q and QB change only at the start of phase 1, while win2 is low, so the selects never glitch.
xdp DP win2 Q VDD VSS sg13g2_and2_1 $ about 100 fF of DAC switch gates, 1 to 2 ns edges
xdn DN win2 QB VDD VSS sg13g2_and2_1 $ about 100 fF of DAC switch gates, 1 to 2 ns edges
xbusy2 busy2 DP DN VDD VSS sg13g2_or2_1 $ one gate load

* test decode
xtest_b test_b TEST VDD VSS sg13g2_inv_1 $ static, one gate load
xsel1_b sel1_b SEL1 VDD VSS sg13g2_inv_1 $ static
xsel0_b sel0_b SEL0 VDD VSS sg13g2_inv_1 $ static
xen_th en_th TEST sel1_b SEL0 VDD VSS sg13g2_and3_1 $ static
xen_tl en_tl TEST SEL1 sel0_b VDD VSS sg13g2_and3_1 $ static
xsel_eq sel_eq SEL1 SEL0 VDD VSS sg13g2_xnor2_1 $ static
xen_ts en_ts TEST sel_eq VDD VSS sg13g2_and2_1 $ static

* input and test selects
xsin SIN win1 test_b VDD VSS sg13g2_and2_1 $ input switch gates of both Cs1 plates, 1 to 2 ns edges
xth TH win1 en_th VDD VSS sg13g2_and2_1 $ tap switch gates of both Cs1 plates, 1 to 2 ns edges
xtl TL win1 en_tl VDD VSS sg13g2_and2_1 $ tap switch gates of both Cs1 plates, 1 to 2 ns edges
xts TS win1 en_ts VDD VSS sg13g2_and2_1 $ tap switch gates of both Cs1 plates, 1 to 2 ns edges
xbusy1 busy1 SIN TH TL TS VDD VSS sg13g2_or4_1 $ one gate load

* reset and precharge
xrun run RST_N READY VDD VSS sg13g2_and2_1 $ two driver inputs
xrst RST run VDD VSS sg13g2_inv_2 $ reset switches of both integrators and OTAs
xrstb RSTB run VDD VSS sg13g2_buf_2 $ reset switches of both OTAs

* bitstream, registered on the falling CLK edge
xbs BS clk_b Q VDD VDD VSS sg13g2_dfrbpq_1 $ 10 fF controller input
.ends loris_clkgen
