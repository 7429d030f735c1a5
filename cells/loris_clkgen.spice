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
* The comparator starts a delay cell after P1, so its regeneration never shares a time step with the
* phase-1 switching; the whole-loop transient stopped when the two coincided (design notes).
xclkc_dly clkc_dly p1_int VDD VSS sg13g2_dlygate4sd3_1 $ about half a nanosecond
xclkc_drv CLKC clkc_dly VDD VSS sg13g2_buf_1 $ comparator clock inverter and short wire

xp2_set p2_set clk_t P1D busy1 VDD VSS sg13g2_nor3_1 $ drives one buffer
xp2_int p2_int p2_set VDD VSS sg13g2_buf_1 $ delay line and driver
xp2_drv P2 p2_int VDD VSS sg13g2_buf_1 $ 50 to 150 fF of switch gates in 1 to 2 ns

* phase 1 bottom-plate delay
* Two RC stages, each an inverter into rppd and cap_cmim and an inverter after it, delay P1D by about
* 3.7 ns at tt and 2.9 to 5.0 ns over the corners (clk_phases). The earlier ten-gate chain of delay cells made some eighty edges a phase, which the whole-loop
* transient had to resolve one after another; two RC stages make eight.
xd1a d1a p1_int VDD VSS sg13g2_inv_1 $ drives the first RC
xr1a d1a d1r VSS rppd w=0.5u l=37u b=0 $ 19 kOhm: tau 1.9 ns with 0.1 pF
xc1a d1r VSS cap_cmim w=8.2u l=8.2u $ 0.1 pF
xd1b d1b d1r VDD VSS sg13g2_inv_1 $ restores the edge; early tap, half the delay
xd1c d1c d1b VDD VSS sg13g2_inv_1 $ drives the second RC
xr1c d1c d1s VSS rppd w=0.5u l=37u b=0 $ 19 kOhm: tau 1.9 ns with 0.1 pF
xc1c d1s VSS cap_cmim w=8.2u l=8.2u $ 0.1 pF
xd1d d1d d1s VDD VSS sg13g2_inv_1 $ restores the edge, the full delay
xp1d_drv P1D d1d VDD VSS sg13g2_buf_1 $ 50 to 150 fF of switch gates in 1 to 2 ns

* The select window opens at the early tap, half the delay before P1D, and closes one gate after P1D falls,
* so every select covers its P1D pulse.
xw1 win1 d1b P1D VDD VSS sg13g2_or2_1 $ four select gates

* phase 2 bottom-plate delay, the same two RC stages
xd2a d2a p2_int VDD VSS sg13g2_inv_1 $ drives the first RC
xr2a d2a d2r VSS rppd w=0.5u l=37u b=0 $ 19 kOhm: tau 1.9 ns with 0.1 pF
xc2a d2r VSS cap_cmim w=8.2u l=8.2u $ 0.1 pF
xd2b d2b d2r VDD VSS sg13g2_inv_1 $ restores the edge; early tap, half the delay
xd2c d2c d2b VDD VSS sg13g2_inv_1 $ drives the second RC
xr2c d2c d2s VSS rppd w=0.5u l=37u b=0 $ 19 kOhm: tau 1.9 ns with 0.1 pF
xc2c d2s VSS cap_cmim w=8.2u l=8.2u $ 0.1 pF
xd2d d2d d2s VDD VSS sg13g2_inv_1 $ restores the edge, the full delay
xp2d_drv P2D d2d VDD VSS sg13g2_buf_1 $ 50 to 150 fF of switch gates in 1 to 2 ns
xw2 win2 d2b P2D VDD VSS sg13g2_or2_1 $ two select gates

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
