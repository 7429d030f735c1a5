clk_phases: loris_clkgen in loris_top, top-plate to bottom-plate delays and non-overlap gaps

.include cells/loris_int1.spice
.include cells/loris_int2.spice
.include cells/loris_top.spice

.param tclk = 976.5625n
.param tstart = 1u
.param trst = {tstart + 2.75*tclk}
.param ttest = {tstart + 5.75*tclk}
.param tstop = {tstart + 13*tclk + 60n}
.csparam tclk = {tclk}
.csparam tstart = {tstart}
.csparam tstop = {tstop}
.csparam vlogic = {vdd}

* supply and references
vsupply vdd 0 pwl(0 0 200n {vdd})
vground vss 0 0
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 10
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 10
vvcm_src vcm_src 0 {vcm}
rvcm vcm_src vcm 10

* clock and reset from the tester
vclk clk_src 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {trst} 0 {trst + 1n} {vdd})
rrst rst_src rst_n 1k

* Normal mode for clocks 3 to 5, then test mode with SEL at 01, 10, 00 and 11 for two clocks each,
* so every select line moves. Each change comes in mid phase 2.
vtest test_src 0 pwl(0 0 {ttest} 0 {ttest + 1n} {vdd})
rtest test_src test 1k
vsel1 sel1_src 0 pwl(0 0 {ttest + 2*tclk} 0 {ttest + 2*tclk + 1n} {vdd}
+ {ttest + 4*tclk} {vdd} {ttest + 4*tclk + 1n} 0 {ttest + 6*tclk} 0 {ttest + 6*tclk + 1n} {vdd})
rsel1 sel1_src sel1 1k
vsel0 sel0_src 0 pwl(0 {vdd} {ttest + 2*tclk} {vdd} {ttest + 2*tclk + 1n} 0
+ {ttest + 6*tclk} 0 {ttest + 6*tclk + 1n} {vdd})
rsel0 sel0_src sel0 1k

* analog inputs at VCM through the pins
rinp inp vcm 1k
rinn inn vcm 1k
cbs bs vss 10f

xdut vdd vss clk inp inn vrefp vrefn vcm rst_n test sel1 sel0 bs loris_top

.control
save clk xdut.p1 xdut.p2 xdut.p1d xdut.p2d xdut.sin xdut.th xdut.tl xdut.ts xdut.dp xdut.dn
* The supply starts at 0 V while the references and tester lines are already driven, so the chip
* has no operating point there. We start every node discharged instead (uic).
tran 0.1n $&tstop 0 0.5n uic
let nend = length(time)
if time[nend - 1] < tstop - 1n
  echo "clk_phases: transient ended early"
  quit 1
end
let vh = vlogic/2

* No switch conducts with its gate at 0.3 V, because every switch source sits at VREFN or above.
* The non-overlap gap is taken at that level, from the last line of one phase falling to the
* first line of the other phase rising.
let voff = 0.3

let dmin = 1
let dmax = -1
let gmin = 1
let counts = vector(8)*0
let lowest = vector(8)*0 + 1
let highest = vector(8)*0

* clocks 3 to 12
let k = 3
while k <= 12
  let tk = tstart + k*tclk
  let tp1f = -1
  meas tran tp1f when v(xdut.p1)=$&vh fall=1 td=$&tk > /dev/null
  let tp2r = -1
  meas tran tp2r when v(xdut.p2)=$&vh rise=1 td=$&tp1f > /dev/null
  let tp2f = -1
  meas tran tp2f when v(xdut.p2)=$&vh fall=1 td=$&tp2r > /dev/null
  let tp1r = -1
  meas tran tp1r when v(xdut.p1)=$&vh rise=1 td=$&tp2f > /dev/null
  if tp1f < tk | tp2r < tp1f | tp2f < tp2r | tp1r < tp2f
    echo "clk_phases: phase edges missing in clock $&k"
    quit 1
  end
  let tlate = tp1r + 20e-9

  * Each line that is high when its phase ends is timed to its own fall: at half supply for the
  * bottom-plate delay, at 0.3 V for the gap. It must be off before the other phase starts.
  let lastoff1 = -1
  let lastoff2 = -1
  let firston1 = 1
  let firston2 = 1
  let line = 0
  foreach name p1 p1d sin th tl ts p2 p2d dp dn
    if line < 6
      let tref = tp1f
      let tnext = tp2r
    else
      let tref = tp2f
      let tnext = tp1r
    end
    meas tran vline find v(xdut.$name) at=$&tref > /dev/null
    if vline > vh
      let toff = -1
      meas tran toff when v(xdut.$name)=$&voff fall=1 td=$&tref > /dev/null
      if toff < tref | toff > tnext
        echo "clk_phases: $name is not off before the next phase in clock $&k"
        quit 1
      end
      if line < 6
        let lastoff1 = toff * (toff gt lastoff1) + lastoff1 * (toff le lastoff1)
      else
        let lastoff2 = toff * (toff gt lastoff2) + lastoff2 * (toff le lastoff2)
      end
      if line ne 0 & line ne 6
        let tline = -1
        meas tran tline when v(xdut.$name)=$&vh fall=1 td=$&tref > /dev/null
        let delay = tline - tref
        let dmin = delay * (delay lt dmin) + dmin * (delay ge dmin)
        let dmax = delay * (delay gt dmax) + dmax * (delay le dmax)
        let slot = line - 1 - (line gt 6)
        let counts[slot] = counts[slot] + 1
        let lowest[slot] = delay * (delay lt lowest[slot]) + lowest[slot] * (delay ge lowest[slot])
        let highest[slot] = delay * (delay gt highest[slot]) + highest[slot] * (delay le highest[slot])
      end
    end
    let line = line + 1
  end

  * first 0.3 V rise of the phase 2 lines in this clock and of the phase 1 lines in the next
  let line = 0
  foreach name p1 p1d sin th tl ts p2 p2d dp dn
    if line < 6
      let tfrom = tp2f
      let tcheck = tlate
    else
      let tfrom = tp1f
      let tcheck = tp2f - 10e-9
    end
    meas tran vline find v(xdut.$name) at=$&tcheck > /dev/null
    if vline > vh
      let ton = -1
      meas tran ton when v(xdut.$name)=$&voff rise=1 td=$&tfrom > /dev/null
      if ton < tfrom
        echo "clk_phases: no rise of $name in clock $&k"
        quit 1
      end
      if line < 6
        let firston1 = ton * (ton lt firston1) + firston1 * (ton ge firston1)
      else
        let firston2 = ton * (ton lt firston2) + firston2 * (ton ge firston2)
      end
    end
    let line = line + 1
  end
  if lastoff1 < 0 | lastoff2 < 0 | firston1 > tstop | firston2 > tstop
    echo "clk_phases: a phase with no line in clock $&k"
    quit 1
  end
  let gap = firston2 - lastoff1
  let gmin = gap * (gap lt gmin) + gmin * (gap ge gmin)
  let gap = firston1 - lastoff2
  let gmin = gap * (gap lt gmin) + gmin * (gap ge gmin)
  let k = k + 1
end

* every bottom-plate line must have been timed at least once
let slot = 0
foreach name p1d sin th tl ts p2d dp dn
  let n = counts[slot]
  if n < 1
    echo "clk_phases: $name never timed"
    quit 1
  end
  let lo = lowest[slot]*1e9
  let hi = highest[slot]*1e9
  echo "{$name}_edges = $&n"
  echo "{$name}_delay_min_ns = $&lo"
  echo "{$name}_delay_max_ns = $&hi"
  let slot = slot + 1
end

let delay_min_ns = dmin*1e9
let delay_max_ns = dmax*1e9
let gap_ns = gmin*1e9
echo "bottom_plate_delay_min_ns = $&delay_min_ns"
echo "bottom_plate_delay_max_ns = $&delay_max_ns"
echo "nonoverlap_min_ns = $&gap_ns"
.endc
.end
