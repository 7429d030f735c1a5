* loris_clkgen: phases, DAC selects, test decode, reset and bit register
.subckt loris_clkgen VDD VSS CLK RST_N READY TEST SEL1 SEL0 Q QB
+ P1 P1B P1D P2 P2D CLKC DP DN SIN TH TL TS RST RSTB BS

* clock input
xclk_b clk_b CLK VDD VSS sg13g2_inv_1 $ one gate load
xclk_t clk_t clk_b VDD VSS sg13g2_inv_1 $ one gate load

* Each phase starts only once the other phase's delayed line and its selects are low at the pins,
* so the non-overlap holds whatever the loads on those lines are.
xp1_set p1_set clk_b P2D busy2 VDD VSS sg13g2_nor3_1 $ ramp resistor and one gate input

* phase 1 and its bottom-plate lines, cut from one RC ramp at two levels
* The top-plate line falls where the falling ramp passes the high trip point of an and4 with its
* inputs tied, the bottom-plate lines where it passes the low trip point of a tied nor4. Both
* trips see the same slow ramp, so their slow-input delays largely cancel. At ss the trip points
* close up and at ff they spread, which offsets the +-20% of the RC over the corners.
xr1 p1_set ramp1 VSS rppd w=0.5u l=48u b=0 $ 25 kOhm
xc1 ramp1 VSS cap_cmim w=11.5u l=11.5u $ 0.2 pF: tau 5 ns, 3.5 to 4.4 ns between the trips (clk_phases)
xh1 high1 ramp1 ramp1 ramp1 ramp1 VDD VSS sg13g2_and4_1 $ high trip, one gate load
* P1 rises a delay cell after p1_set, which keeps a gap after the phase-2 lines at the switch
* threshold, and still ahead of the bottom-plate lines. It falls with high1, well after p1_start.
xp1_start p1_start p1_set VDD VSS sg13g2_dlygate4sd3_1 $ about half a nanosecond
xp1_n p1_n p1_start high1 VDD VSS sg13g2_nor2_1 $ P1 and P1B drivers
xp1_drv P1 p1_n VDD VSS sg13g2_inv_2 $ top-plate switch gates and wiring
xp1b_drv P1B p1_n VDD VSS sg13g2_buf_1 $ PMOS well switches of both OTAs
xl1 d1n ramp1 ramp1 ramp1 ramp1 VDD VSS sg13g2_nor4_1 $ low trip; P1D driver, four select gates, comparator clock
xp1d_drv P1D d1n VDD VSS sg13g2_inv_2 $ integrator 2 bottom-plate gates and wiring

* The comparator starts a delay cell after the phase-1 bottom-plate lines, so its regeneration never
* shares a time step with the phase-1 switching; the whole-loop transient stopped when the two
* coincided (design notes).
xclkc_dly clkc_dly d1n VDD VSS sg13g2_dlygate4sd3_1 $ about half a nanosecond
xclkc_drv CLKC clkc_dly VDD VSS sg13g2_inv_1 $ comparator clock inverter and short wire

* phase 2, the same
xp2_set p2_set clk_t P1D busy1 VDD VSS sg13g2_nor3_1 $ ramp resistor and one gate input
xr2 p2_set ramp2 VSS rppd w=0.5u l=48u b=0 $ matches xr1
xc2 ramp2 VSS cap_cmim w=11.5u l=11.5u $ matches xc1
xh2 high2 ramp2 ramp2 ramp2 ramp2 VDD VSS sg13g2_and4_1 $ high trip
xp2_start p2_start p2_set VDD VSS sg13g2_dlygate4sd3_1 $ as xp1_start
xp2_n p2_n p2_start high2 VDD VSS sg13g2_nor2_1 $ P2 driver
xp2_drv P2 p2_n VDD VSS sg13g2_inv_2 $ top-plate switch gates and wiring
xl2 d2n ramp2 ramp2 ramp2 ramp2 VDD VSS sg13g2_nor4_1 $ low trip; P2D driver and two select gates
xp2d_drv P2D d2n VDD VSS sg13g2_inv_2 $ integrator 2 bottom-plate gates and wiring

* bit register
* The comparator latch is read once, on the falling CLK edge, and the DAC and BS both take that
* register, so the bit fed back is always the bit sent out.
xbit bit clk_b Q VDD VDD VSS sg13g2_dfrbpq_1 $ two select gates, the inverter and the BS driver
xbit_b bit_b bit VDD VSS sg13g2_inv_1 $ one select gate

* DAC selects from the registered bit
* The bit changes just after the falling CLK edge, while d2n is still high, so the selects never glitch.
* A select opens only once a buffered copy of d2n has risen too, so it stays on until P2D is off.
xd2n_late d2n_late d2n VDD VSS sg13g2_buf_1 $ one gate delay
xdp DP d2n d2n_late bit_b VDD VSS sg13g2_a21oi_2 $ DAC switch gates of both integrators and wiring
xdn DN d2n d2n_late bit VDD VSS sg13g2_a21oi_2 $ matches xdp
xbusy2 busy2 DP DN VDD VSS sg13g2_or2_1 $ one gate load

* test decode, static
xsel1_b sel1_b SEL1 VDD VSS sg13g2_inv_1
xsel0_b sel0_b SEL0 VDD VSS sg13g2_inv_1
xoff_th off_th TEST sel1_b SEL0 VDD VSS sg13g2_nand3_1
xoff_tl off_tl TEST SEL1 sel0_b VDD VSS sg13g2_nand3_1
xsel_eq sel_eq SEL1 SEL0 VDD VSS sg13g2_xnor2_1
xoff_ts off_ts TEST sel_eq VDD VSS sg13g2_nand2_1

* input and test selects
xsin SIN d1n TEST VDD VSS sg13g2_nor2_2 $ input switch gates of both Cs1 plates and wiring
xth TH d1n off_th VDD VSS sg13g2_nor2_1 $ one tap switch per plate
xtl TL d1n off_tl VDD VSS sg13g2_nor2_1 $ one tap switch per plate
xts TS d1n off_ts VDD VSS sg13g2_nor2_1 $ one tap switch per plate
xbusy1 busy1 SIN TH TL TS VDD VSS sg13g2_or4_1 $ one gate load

* reset and precharge
xrun run RST_N READY VDD VSS sg13g2_and2_1 $ two driver inputs
xrst RST run VDD VSS sg13g2_inv_2 $ reset switches of both integrators and OTAs
xrstb RSTB run VDD VSS sg13g2_buf_2 $ reset switches of both OTAs

* bitstream
xbs BS bit VDD VSS sg13g2_buf_1 $ 10 fF controller input
.ends loris_clkgen
