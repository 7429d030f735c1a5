int_startup: OTA levels and wells of both integrators after power-up, whole modulator, two start-ups

* Cases, each a fresh transient of the whole modulator in normal mode with the pins at VCM:
*   1: 1 us supply ramp, CLK running from t = 0, RST_N rising 12.5 us later
*   2: 1 us supply ramp, CLK starting with RST_N
* The 1 ms ramps are not run here: each took over 15 minutes a corner.
* Figures: each case's stage errors of both OTAs over clock 16 after RST_N (stage 1 against its
* replica target, stage 2 against VCM) and the largest source-to-well forward bias of their
* bulk-driven loads, then the worst of both cases.

.include cells/loris_int1.spice
.include cells/loris_int2.spice
.include cells/loris_top.spice

.param tclk = 976.5625n
.param tramp = 1u
.param trst = 13u
.param tclk0 = 0
.csparam tclk = {tclk}

* supply straight from the source (a series resistance stalled the solver at clock edges)
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vground vss 0 0
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 10
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 10
vvcm_src vcm_src 0 {vcm}
rvcm vcm_src vcm 10

* clock and reset from the tester, 1 ns edges; RST_N rises at 12.5 us in both cases
vclk clk_src 0 pulse(0 {vdd} {tclk0} 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {trst} 0 {trst + 1n} {vdd})
rrst rst_src rst_n 1k

* normal mode, pins at VCM through 1 kOhm
vtest test 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
rinp inp vcm 1k
rinn inn vcm 1k
cbs bs vss 10f

xdut vdd vss clk inp inn vrefp vrefn vcm rst_n test sel1 sel0 bs loris_top

.control
let worst_level = 0
let worst_well = 0
let stalled = 0
let case = 1
while case <= 2
  if case = 1
    alterparam tramp = 1u
    alterparam trst = 12.5u
    alterparam tclk0 = 0
  end
  if case = 2
    alterparam tramp = 1u
    alterparam trst = 12.5u
    alterparam tclk0 = 12.0u
  end
  reset
  let trise = 12.5u
  let tend = trise + 17*tclk
  let tmax = 5e-8
  save vdd vcm xdut.y1p xdut.y1n xdut.xint1.xota.o1p xdut.xint1.xota.o1n xdut.xint1.xota.lvl1 xdut.xint1.xota.well1 xdut.xint1.xota.well2
  save xdut.y2p xdut.y2n xdut.xint2.xota.o1p xdut.xint2.xota.o1n xdut.xint2.xota.lvl1 xdut.xint2.xota.well1 xdut.xint2.xota.well2
  tran 10n $&tend 0 $&tmax

  let points = length(time)
  let tlast = time[points - 1]
  if tlast < tend - 1n
    echo "int_startup case $&case stopped at $&tlast s"
    let stalled = stalled + 1
  else
* clock 16 after RST_N: from 15.5 to 16.5 periods after RST_N, one whole clock
    let below = time le (trise + 15.5*tclk)
    let i1 = floor(mean(below)*points + 0.5) - 1
    let below = time le (trise + 16.5*tclk)
    let i2 = floor(mean(below)*points + 0.5) - 1
    let ota = 1
    while ota <= 2
      if ota = 1
        let e1 = (v(xdut.xint1.xota.o1p) + v(xdut.xint1.xota.o1n))/2 - v(xdut.xint1.xota.lvl1)
        let e2 = (v(xdut.y1p) + v(xdut.y1n))/2 - v(vcm)
        let fwd1 = v(vdd) - v(xdut.xint1.xota.well1)
        let fwd2 = v(vdd) - v(xdut.xint1.xota.well2)
      else
        let e1 = (v(xdut.xint2.xota.o1p) + v(xdut.xint2.xota.o1n))/2 - v(xdut.xint2.xota.lvl1)
        let e2 = (v(xdut.y2p) + v(xdut.y2n))/2 - v(vcm)
        let fwd1 = v(vdd) - v(xdut.xint2.xota.well1)
        let fwd2 = v(vdd) - v(xdut.xint2.xota.well2)
      end
      let a1 = integ(e1)
      let a2 = integ(e2)
      let err1 = (a1[i2] - a1[i1])/(time[i2] - time[i1])*1e3
      let err2 = (a2[i2] - a2[i1])/(time[i2] - time[i1])*1e3
      let fwd = vecmax(fwd1)
      if vecmax(fwd2) > fwd
        let fwd = vecmax(fwd2)
      end
      if ota = 1
        echo "ota1_stage1_error_mv_case$&case = $&err1"
        echo "ota1_stage2_error_mv_case$&case = $&err2"
        echo "ota1_well_forward_v_case$&case = $&fwd"
      else
        echo "ota2_stage1_error_mv_case$&case = $&err1"
        echo "ota2_stage2_error_mv_case$&case = $&err2"
        echo "ota2_well_forward_v_case$&case = $&fwd"
      end
      if abs(err1) > worst_level
        let worst_level = abs(err1)
      end
      if abs(err2) > worst_level
        let worst_level = abs(err2)
      end
      if fwd > worst_well
        let worst_well = fwd
      end
      let ota = ota + 1
    end
  end
  destroy all
  let case = case + 1
end
* A case that stopped early leaves the worst figures unprinted, so the rows fail as unmeasured.
if stalled = 0
  echo "level_error_mv = $&worst_level"
  echo "well_forward_v = $&worst_well"
else
  echo "int_startup: $&stalled cases stopped early, no worst figures"
end
.endc
.end
