* sel_decode: test-input decode, Cs1 bottom plates sampled from the ladder taps

.param tclk = 976.5625n
.param tstart = 1u
.param trst = {tstart + 3.75*tclk}
.param tstop = {tstart + 12*tclk + 30n}
.csparam tclk = {tclk}
.csparam tstart = {tstart}
.csparam tstop = {tstop}
.csparam vdd = {vdd}
.csparam vrefp = {vrefp}
.csparam vrefn = {vrefn}

* supply straight from the bench source, as in the whole-modulator benches
vsupply vdd 0 pwl(0 0 200n {vdd})
vground vss 0 0

* references, each through its source resistance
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

* The bit alternates, changing just after each rising CLK edge, so integrator 1 stays in range.
vq q_src 0 pulse(0 {vdd} {tstart + 20n} 1n 1n {tclk - 1n} {2*tclk})
rq q_src q 1k
vqb qb_src 0 pulse({vdd} 0 {tstart + 20n} 1n 1n {tclk - 1n} {2*tclk})
rqb qb_src qb 1k

* test mode; SEL steps 00, 01, 10, 11, two clocks each, changing in mid phase 2
vtest test_src 0 {vdd}
rtest test_src test 1k
vsel1 sel1_src 0 pwl(0 0 {tstart + 7.75*tclk} 0 {tstart + 7.75*tclk + 1n} {vdd})
rsel1 sel1_src sel1 1k
vsel0 sel0_src 0 pwl(0 0 {tstart + 5.75*tclk} 0 {tstart + 5.75*tclk + 1n} {vdd}
+ {tstart + 7.75*tclk} {vdd} {tstart + 7.75*tclk + 1n} 0 {tstart + 9.75*tclk} 0 {tstart + 9.75*tclk + 1n} {vdd})
rsel0 sel0_src sel0 1k

* the analog inputs idle at VCM through the pins
rinp inp vcm 1k
rinn inn vcm 1k

xbias vdd vss ibn1 ibn2 ready loris_bias
xclk vdd vss clk rst_n ready test sel1 sel0 q qb
+ p1 p1b p1d p2 p2d clkc dp dn sin th tl ts rst rstb bs loris_clkgen
xref vdd vss vrefp vrefn test taph tapm tapl loris_testref
xsc vdd vss inp inn vcm vrefp vrefn taph tapm tapl s1p s1n y1p y1n
+ p1 p1d p2 p2d dp dn sin th tl ts rst loris_int1_sc
xota vdd vss s1n s1p y1p y1n vcm ibn1 p1 p1b rst rstb loris_ota1

* OTA2's own bias diode (XMIB of loris_ota2)
xibn2 ibn2 ibn2 vss vss sg13_lv_nmos w=0.6u l=10u ng=1 as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6

* integrator 2 sampling path on Y1P and Y1N, its summing side held at VCM
xcs2p t2p b2p cap_cmim w=12.85u l=12.85u
xcs2n t2n b2n cap_cmim w=12.85u l=12.85u
xs2yp b2p p1d y1p vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xs2yn b2n p1d y1n vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xs2cp b2p p2d vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-6 pd=4.68e-6
xs2cn b2n p2d vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-6 pd=4.68e-6
xs2tp t2p p1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6
xs2tn t2n p1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6
xs2sp t2p p2 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6
xs2sn t2n p2 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6

* wiring between the blocks, and the integrator 2 gates the clock lines also drive (estimated)
cw_s1p s1p vss 8f
cw_s1n s1n vss 8f
cw_y1p y1p vss 12f
cw_y1n y1n vss 12f
cw_p1 p1 vss 40f
cw_p1b p1b vss 30f
cw_p1d p1d vss 30f
cw_p2 p2 vss 40f
cw_p2d p2d vss 30f
cw_dp dp vss 40f
cw_dn dn vss 40f
cw_rst rst vss 40f
cw_rstb rstb vss 30f
cw_clkc clkc vss 10f
cw_bs bs vss 10f
cw_taph taph vss 15f
cw_tapm tapm vss 15f
cw_tapl tapl vss 15f

.control
save p1 xsc.b1p xsc.b1n
* The supply starts at 0 V while the references and tester lines are already driven, so the chip
* has no operating point there. We start every node discharged instead (uic).
tran 1n $&tstop 0 1n uic

* expected taps, from the references
let taph = vrefn + 0.75*(vrefp - vrefn)
let tapm = vrefn + 0.5*(vrefp - vrefn)
let tapl = vrefn + 0.25*(vrefp - vrefn)
let expect_p = vector(4)
let expect_n = vector(4)
let expect_p[0] = tapm
let expect_n[0] = tapm
let expect_p[1] = taph
let expect_n[1] = tapl
let expect_p[2] = tapl
let expect_n[2] = taph
let expect_p[3] = tapm
let expect_n[3] = tapm

* Each code is read in the second of its clocks where P1 falls through 90% of the supply. The top
* plate opens just after, and that freezes the charge on Cs1. The bottom-plate lines fall about
* 4 ns later and kick the floating plates, which no longer matters.
let vtop = 0.9*vdd
let errors = 0
let k = 0
while k < 4
  let twin = tstart + (5 + 2*k)*tclk
  let tsample = -1
  meas tran tsample when v(p1)=$&vtop fall=1 td=$&twin > /dev/null
  if tsample lt twin
    echo "sel_decode: no P1 edge after $&twin"
    quit 1
  end
  meas tran vp find v(xsc.b1p) at=$&tsample > /dev/null
  meas tran vn find v(xsc.b1n) at=$&tsample > /dev/null
  if abs(vp - expect_p[k]) gt 5e-3
    let errors = errors + 1
  else
    if abs(vn - expect_n[k]) gt 5e-3
      let errors = errors + 1
    end
  end
  if k eq 0
    echo "sel00_p_v = $&vp"
    echo "sel00_n_v = $&vn"
  end
  if k eq 1
    echo "sel01_p_v = $&vp"
    echo "sel01_n_v = $&vn"
  end
  if k eq 2
    echo "sel10_p_v = $&vp"
    echo "sel10_n_v = $&vn"
  end
  if k eq 3
    echo "sel11_p_v = $&vp"
    echo "sel11_n_v = $&vn"
  end
  let k = k + 1
end
echo "sel_errors = $&errors"
.endc
.end
