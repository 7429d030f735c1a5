clk_phases: loris_clkgen phase timing, top-plate to bottom-plate delays and non-overlap gaps
.param tclk = 976.5625n
.csparam vlogic = {vdd}

* The clock generator alone, reset released, test mode off, Q held high, each line loaded with its
* switch gates and wiring. Edges are taken after 1.3 us, past the supply ramp and the first clock.
vsupply vdd 0 pwl(0 0 200n {vdd})
vground vss 0 0
vclk clk_src 0 pulse(0 {vdd} 1u 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_src clk 100
vrun run_src 0 {vdd}
rrst_n run_src rst_n 1k
rready run_src ready 1k
vlow low_src 0 0
rtest low_src test 1k
rsel1 low_src sel1 1k
rsel0 low_src sel0 1k
* comparator latch held at a one
vq q 0 {vdd}
vqb qb 0 0
xclk vdd vss clk rst_n ready test sel1 sel0 q qb
+ p1 p1b p1d p2 p2d clkc dp dn sin th tl ts rst rstb bs loris_clkgen
cp1 p1 vss 150f
cp1b p1b vss 150f
cp1d p1d vss 150f
cp2 p2 vss 150f
cp2d p2d vss 150f
cdp dp vss 100f
cdn dn vss 100f
csin sin vss 100f
.control
save p1 p1d p2 p2d sin dp
tran 0.1n 4u 0 1n
let vhalf = vlogic/2
meas tran t_p1f when v(p1)=$&vhalf fall=1 td=1.3u
meas tran t_p1df when v(p1d)=$&vhalf fall=1 td=1.3u
meas tran t_sinf when v(sin)=$&vhalf fall=1 td=1.3u
meas tran t_p2r when v(p2)=$&vhalf rise=1 td=1.3u
meas tran t_p2f when v(p2)=$&vhalf fall=1 td=1.3u
meas tran t_p2df when v(p2d)=$&vhalf fall=1 td=1.3u
meas tran t_dpf when v(dp)=$&vhalf fall=1 td=1.3u
meas tran t_p1r when v(p1)=$&vhalf rise=1 td=1.3u
meas tran t_p1dr when v(p1d)=$&vhalf rise=1 td=1.3u
meas tran t_sinr when v(sin)=$&vhalf rise=1 td=1.3u
* P1 to P1D and P2 to P2D: the bottom-plate delay; the selects after their delayed phase;
* the gaps between one phase's select falling and the other phase rising
let d1 = (t_p1df - t_p1f)*1e9
let s1 = (t_sinf - t_p1df)*1e9
let g12 = (t_p2r - t_sinf)*1e9
let d2 = (t_p2df - t_p2f)*1e9
let s2 = (t_dpf - t_p2df)*1e9
let g21 = (t_p1r - t_dpf)*1e9
let w1 = (t_p1dr - t_sinr)*1e9
echo "p1d_delay_ns = $&d1"
echo "sin_after_p1d_ns = $&s1"
echo "gap12_ns = $&g12"
echo "p2d_delay_ns = $&d2"
echo "dp_after_p2d_ns = $&s2"
echo "gap21_ns = $&g21"
echo "sin_lead_ns = $&w1"
let delay_min_ns = d1
if d2 < delay_min_ns
  let delay_min_ns = d2
end
let delay_max_ns = d1
if d2 > delay_max_ns
  let delay_max_ns = d2
end
echo "bottom_plate_delay_min_ns = $&delay_min_ns"
echo "bottom_plate_delay_max_ns = $&delay_max_ns"
.endc
.end
