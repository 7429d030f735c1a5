phases: loris_clkgen phase widths left for settling, from a transient over four clocks

.param tclk = 976.5625n
.param tstart = 1u
.param tstop = {tstart + 4*tclk}
.csparam tclk = {tclk}
.csparam tstart = {tstart}
.csparam tstop = {tstop}
.csparam vlogic = {vdd}

* as in benches/comparator.sp
.option rshunt=1e12

xclk vdd vss clk rst_n ready test sel1 sel0 q qb
+ p1 p1b p1d p2 p2d clkc dp dn sin th tl ts rst rstb bs loris_clkgen

* supply and clock
vsupply vdd 0 pwl(0 0 200n {vdd})
vground vss 0 0
vclk clk_src 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_src clk 100

* reset released, test mode off, the bit held at 1 so that DP follows phase 2
vrun run_src 0 {vdd}
rrst_n run_src rst_n 1k
rready run_src ready 1k
rq run_src q 1k
vlow low_src 0 0
rtest low_src test 1k
rsel1 low_src sel1 1k
rsel0 low_src sel0 1k
rqb low_src qb 1k

* switch gates and wiring on every line, as in benches/comparator.sp
cp1 p1 vss 150f
cp1b p1b vss 150f
cp1d p1d vss 150f
cp2 p2 vss 150f
cp2d p2d vss 150f
cdp dp vss 100f
cdn dn vss 100f
csin sin vss 100f
cth th vss 100f
ctl tl vss 100f
cts ts vss 100f
crst rst vss 100f
crstb rstb vss 100f
cclkc clkc vss 8f
cbs bs vss 10f

.control
set num_threads=1
save p1 p2 sin dp
tran 0.2n $&tstop 0 2n
let nend = length(time)
if time[nend - 1] < tstop - 1n
  echo "phases: transient ended early"
  quit 1
end

* Phase 1 of clock 3 and the phase 2 after it. Each phase settles from the later of its top-plate
* and bottom-plate switches closing until its top-plate switch opens.
let vh = vlogic / 2
let t1 = tstart + 2 * tclk - 20n
let p1_rise = -1
let sin_rise = -1
let p1_fall = -1
let p2_rise = -1
let dp_rise = -1
let p2_fall = -1
meas tran p1_rise when v(p1)=$&vh rise=1 td=$&t1 > /dev/null
meas tran sin_rise when v(sin)=$&vh rise=1 td=$&t1 > /dev/null
meas tran p1_fall when v(p1)=$&vh fall=1 td=$&t1 > /dev/null
meas tran p2_rise when v(p2)=$&vh rise=1 td=$&t1 > /dev/null
meas tran dp_rise when v(dp)=$&vh rise=1 td=$&t1 > /dev/null
* P2 is still high at t1, so its fall is looked for after its next rise
meas tran p2_fall when v(p2)=$&vh fall=1 td=$&p2_rise > /dev/null
if p1_rise < t1 | sin_rise < t1 | p1_fall < t1 | p2_rise < t1 | dp_rise < t1 | p2_fall < p2_rise
  echo "phases: an edge of clock 3 was not found"
  quit 1
end
let start1 = p1_rise
if sin_rise > start1
  let start1 = sin_rise
end
let start2 = p2_rise
if dp_rise > start2
  let start2 = dp_rise
end
let settle_p1_ns = (p1_fall - start1) * 1e9
let settle_p2_ns = (p2_fall - start2) * 1e9
echo "settle_p1_ns = $&settle_p1_ns"
echo "settle_p2_ns = $&settle_p2_ns"
.endc
.end
