* int1_settle: integrator 1 settling after a full feedback step

.include cells/loris_int1.spice

.param tclk = 976.5625n
.param tstart = 1u
.param trst = {tstart + 8.75*tclk}
.param tfall = {tstart + 9.5*tclk + 0.5n}
.param tstop = {tstart + 10*tclk + 30n}
.csparam tfall = {tfall}
.csparam tstop = {tstop}
.csparam vdd = {vdd}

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

* clock, reset and bit from the tester; the bit stays 1, so phase 2 takes +VREF
vclk clk_src 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {trst} 0 {trst + 1n} {vdd})
rrst rst_src rst_n 1k
vhigh high_src 0 {vdd}
rq high_src q 1k
vlow low_src 0 0
rqb low_src qb 1k
rtest low_src test 1k
rsel1 low_src sel1 1k
rsel0 low_src sel0 1k

* input at -0.4 V differential through the pins
vinp inp_src 0 {vcm - 0.2}
rinp inp_src inp 1k
vinn inn_src 0 {vcm + 0.2}
rinn inn_src inn 1k

xbias vdd vss ibn1 ibn2 ready loris_bias
xclk vdd vss clk rst_n ready test sel1 sel0 q qb
+ p1 p1b p1d p2 p2d clkc dp dn sin th tl ts rst rstb bs loris_clkgen
xref vdd vss vrefp vrefn test taph tapm tapl loris_testref
xint1 vdd vss inp inn vcm vrefp vrefn taph tapm tapl y1p y1n ibn1
+ p1 p1b p1d p2 p2d dp dn sin th tl ts rst rstb loris_int1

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

.control
save clk p2 y1p y1n
* The supply starts at 0 V while the references and tester lines are already driven, so the chip
* has no operating point there. We start every node discharged instead (uic).
tran 1n $&tstop 0 1n uic

let ydiff = v(y1p) - v(y1n)
let vhalf = vdd/2
let tp2 = -1
meas tran tp2 when v(p2)=$&vhalf fall=1 td=$&tfall > /dev/null
if tp2 lt tfall
  echo "int1_settle: no end of phase 2 found"
  quit 1
end
let tlast_in = tp2 - 1n
meas tran yend find ydiff at=$&tlast_in > /dev/null
meas tran ybefore find ydiff at=$&tfall > /dev/null
let err = abs(ydiff - yend)
let tout = -1
meas tran tout when err=80e-6 cross=last from=$&tfall to=$&tlast_in > /dev/null
if tout lt tfall
  echo "int1_settle: output never left the band"
  quit 1
end
let settle = (tout - tfall)*1e9
let step = (yend - ybefore)*1e3
echo "settle_ns = $&settle"
echo "step_mv = $&step"
.endc
.end
