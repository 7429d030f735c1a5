* Whole-loop stimulus and ones count shared by the loop benches

* clock and reset timing: RST_N rises half a period after clock 10.
* The including deck sets count_first and count_last, the clocks after RST_N whose bits are counted,
* and shift_clocks, the clocks after the window that the controller's serial count needs (0 without
* the controller).
.param tclk = 976.5625n
.param tstart = 2u
.param trst = {tstart + 10.5*tclk}
.param tstop = {tstart + (10 + count_last + shift_clocks)*tclk + 20n}
.csparam tclk = {tclk}
.csparam tstart = {tstart}
.csparam count_first = {count_first}
.csparam count_last = {count_last}
.csparam tstop = {tstop}
.csparam shift_clocks = {shift_clocks}
.csparam vlogic = {vdd}

* The whole loop keeps the block benches' reltol of 1e-4. At 1e-3 the comparator latch and the
* bit register changed state between clock edges with no input to drive them (design notes).

* Supply straight from the source: a series resistance stalled the solver at clock edges.
* The bench references each come through their source resistance.
vsupply vdd 0 pwl(0 0 1u {vdd})
vground vss 0 0
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 10
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 10
vvcm_src vcm_src 0 {vcm}
rvcm vcm_src vcm 10

* clock and reset from the tester, 1 ns edges
vclk clk_src 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {trst} 0 {trst + 1n} {vdd})
rrst rst_src rst_n 1k

* bitstream load of the controller input and wiring
cbs bs vss 10f

xdut vdd vss clk inp inn vrefp vrefn vcm rst_n test sel1 sel0 bs loris_top

.control
save bs xdut.y1p xdut.y1n vdd vrefp vrefn vcm vsupply#branch vrefp_src#branch vrefn_src#branch vvcm_src#branch
if shift_clocks > 0
  save sdo sdo_valid
end
tran 10n $&tstop 0 50n

* A run that stopped early prints no figures.
let points = length(time)
let tlast = time[points - 1]
let loop_ran = 0
if tlast < tstop - 1n
  echo "loop run stopped at $&tlast s"
else
  let loop_ran = 1

* ones of BS, sampled a quarter period after the rising CLK edges count_first..count_last
  let ones = 0
  let k = count_first
  while k <= count_last
    let tsample = tstart + (10 + k + 0.25)*tclk
    let below = time le tsample
    let index = floor(mean(below)*points + 0.5) - 1
    if v(bs)[index] > vlogic/2
      let ones = ones + 1
    end
    let k = k + 1
  end
  let density = ones/(count_last - count_first + 1)

* integrator 1 output at the end of the window
  let below = time le (tstart + (10 + count_last)*tclk)
  let index1 = floor(mean(below)*points + 0.5) - 1
  let y1mv = (v(xdut.y1p)[index1] - v(xdut.y1n)[index1])*1e3

* supply and reference power over the count window, from the energy drawn
  let below = time le (tstart + (10 + count_first)*tclk)
  let index0 = floor(mean(below)*points + 0.5) - 1
  let energy = integ(v(vdd)*(-i(vsupply)) + v(vrefp)*(-i(vrefp_src)) + v(vrefn)*(-i(vrefn_src)) + v(vcm)*(-i(vvcm_src)))
  let power = (energy[index1] - energy[index0])/(time[index1] - time[index0])*1e6

  echo "count = $&ones"
  echo "density = $&density"
  echo "y1_end_mv = $&y1mv"
  echo "power_uw = $&power"
end
.endc
