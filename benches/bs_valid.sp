bs_valid: bitstream delay after the falling CLK edge, input changing sign every clock at 1 mV

.param tclk = 976.5625n
.param tstart = 1u
.param tstop = {tstart + 12*tclk + 20n}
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

* integrator 2 output: +-1 mV, flipping in mid phase 2 ahead of every clock
vinp inp_src 0 pulse({vcm + 0.5m} {vcm - 0.5m} {tstart + 0.75*tclk} 1n 1n {tclk - 1n} {2*tclk})
vinn inn_src 0 pulse({vcm - 0.5m} {vcm + 0.5m} {tstart + 0.75*tclk} 1n 1n {tclk - 1n} {2*tclk})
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
save clk bs
tran 0.2n $&tstop 0 2n
let vh = vlogic/2
let nend = length(time)
if time[nend - 1] < tstop - 1n
  echo "transient ended early"
  quit 1
end
let n = length(time)
let t_a = time[0,n-2]
let t_b = time[1,n-1]

* falling CLK crossings at the pin; the first one after clock 2 is the reference
let ca = v(clk)[0,n-2] - vh
let cb = v(clk)[1,n-1] - vh
let clkfall = (ca gt 0) and (cb le 0)
let tclkfall = t_a + (t_b - t_a)*ca/(ca - cb + (clkfall eq 0))
let tlate = tstart + 2*tclk
let tref = vecmin(clkfall*(tclkfall gt tlate)*tclkfall + (1 - clkfall*(tclkfall gt tlate))*1)
if tref > tstop
  echo "bs_valid: no falling CLK edge after clock 2"
  quit 1
end

* every BS crossing after it, as a delay from the latest falling CLK edge
let ba = v(bs)[0,n-2] - vh
let bb = v(bs)[1,n-1] - vh
let bscross = (ba*bb lt 0)
let tbs = t_a + (t_b - t_a)*ba/(ba - bb + (bscross eq 0))
let counted = bscross and (tbs gt tref)
let ncross = mean(counted)*length(counted)
if ncross < 1
  echo "bs_valid: BS never switched"
  quit 1
end
let since = tbs - tref
let delay = since - tclk*floor(since/tclk)
let worst = vecmax(counted*delay)*1e9

echo "bs_valid_ns = $&worst"
.endc
.end
