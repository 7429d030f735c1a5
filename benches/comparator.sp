comparator: clock generator and comparator over three clocks each at +1 mV, -1 mV, +0.3 V and -0.3 V

.param tclk = 976.5625n
.param tstart = 1u
.param tstop = {tstart + 13*tclk + 20n}
.param tc1 = {tstart + 3.75*tclk}
.param tc2 = {tstart + 6.75*tclk}
.param tc3 = {tstart + 9.75*tclk}
.csparam tclk = {tclk}
.csparam tstart = {tstart}
.csparam tstop = {tstop}
.csparam vlogic = {vdd}

* The supply is fed without a series resistor and every node gets a high-ohmic shunt. With
* 0.5 Ohm in the supply, the transient stopped at clock edges ("timestep too small" at vdd).
.option rshunt=1e12

* supply and clock
vsupply vdd 0 pwl(0 0 200n {vdd})
vground vss 0 0
vclk clk_src 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_src clk 100

* reset released, test mode off
vrun run_src 0 {vdd}
rrst_n run_src rst_n 1k
rready run_src ready 1k
vlow low_src 0 0
rtest low_src test 1k
rsel1 low_src sel1 1k
rsel0 low_src sel0 1k

* integrator 2 output: the input steps in mid phase 2, ahead of clocks 4, 7 and 10
vinp inp_src 0 pwl(0 {vcm + 0.5m} {tc1} {vcm + 0.5m} {tc1 + 1n} {vcm - 0.5m}
+ {tc2} {vcm - 0.5m} {tc2 + 1n} {vcm + 0.15} {tc3} {vcm + 0.15} {tc3 + 1n} {vcm - 0.15})
vinn inn_src 0 pwl(0 {vcm - 0.5m} {tc1} {vcm - 0.5m} {tc1 + 1n} {vcm + 0.5m}
+ {tc2} {vcm + 0.5m} {tc2 + 1n} {vcm - 0.15} {tc3} {vcm - 0.15} {tc3 + 1n} {vcm + 0.15})
rinp inp_src inp 10k
rinn inn_src inn 10k
cinp inp vss 0.4p
cinn inn vss 0.4p

xclk vdd vss clk rst_n ready test sel1 sel0 q qb
+ p1 p1b p1d p2 p2d clkc dp dn sin th tl ts rst rstb bs loris_clkgen
xcmp vdd vss inp inn clkc q qb loris_comparator

* switch gates and wiring on every line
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
cq q vss 5f
cqb qb vss 5f
cbs bs vss 10f

.control
save bs dp dn p2d
tran 0.2n $&tstop 0 2n
let vh = vlogic/2
let nend = length(time)
if time[nend - 1] < tstop - 1n
  echo "transient ended early"
  quit 1
end

* registered decisions read in mid phase 2 of clocks 1 to 12
let wrong = 0
let k = 1
while k <= 12
  let tread = tstart + (k + 0.75)*tclk
  let near = (time gt tread - 20n) and (time lt tread + 20n)
  let qk = mean(near*v(bs))/mean(near)
  let want = 1
  if (k > 3 & k < 7) | k > 9
    let want = 0
  end
  if want = 1 & qk < 0.8*vlogic
    let wrong = wrong + 1
  end
  if want = 0 & qk > 0.2*vlogic
    let wrong = wrong + 1
  end
  let k = k + 1
end

* selects after the first clock
let t0 = tstart + tclk
let both = (v(dp) gt vh) and (v(dn) gt vh) and (time gt t0)
let overlap = vecmax(both)

let inp2d = (v(p2d) gt vh) and (time gt t0)
let active = (v(bs) gt vh)*v(dp) + (v(bs) le vh)*v(dn)
let dropped = inp2d and (active le vh)
let p2dpoints = mean(inp2d)*length(inp2d)
if p2dpoints < 100
  echo "comparator: P2D never high after the first clock"
  quit 1
end
let hold = 1 - vecmax(dropped)

echo "select_overlap = $&overlap"
echo "select_hold = $&hold"
echo "decisions_wrong = $&wrong"
.endc
.end
