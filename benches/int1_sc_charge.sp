* int1_sc_charge: integrator 1 gain a1 from the charges that Cs1 and Ci1 move into held summing nodes

.param vin = 0.2
.param vstep = 0.1
.csparam vstep = {vstep}
.csparam vdd = {vdd}
.csparam vcm = {vcm}
.csparam vrefp = {vrefp}
.csparam vrefn = {vrefn}
.csparam vin = {vin}

* supply and references, each through its source resistance
vsupply vdd_src 0 pwl(0 0 50n {vdd})
rsupply vdd_src vdd 0.5
vground vss 0 0
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 10
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 10
vvcm_src vcm_src 0 {vcm}
rvcm vcm_src vcm 10

* input at +0.4 V differential through the pins
vinp inp_src 0 {vcm + vin}
rinp inp_src inp 1k
vinn inn_src 0 {vcm - vin}
rinn inn_src inn 1k

* one clock: phase 1 samples the input, phase 2 takes the DN reference
* Phase 1 is already on at time zero, so the operating point finds the top plates on VCM.
vp1 p1_src 0 pwl(0 {vdd} 580n {vdd} 581n 0)
rp1 p1_src p1 100
vsin sin_src 0 pwl(0 {vdd} 584n {vdd} 585n 0)
rsin sin_src sin 100
vp2 p2_src 0 pwl(0 0 586n 0 587n {vdd} 1070n {vdd} 1071n 0)
rp2 p2_src p2 100
vdn dn_src 0 pwl(0 0 586n 0 587n {vdd} 1074n {vdd} 1075n 0)
rdn dn_src dn 100
vlow low_src 0 0
rdp low_src dp 100
rth low_src th 100
rtl low_src tl 100
rts low_src ts 100
rrst low_src rst 100
rp1d low_src p1d 100
rp2d low_src p2d 100

* taps from a 19 kOhm ladder stand-in
rtaph vrefp taph 4.75k
rtapm taph tapm 4.75k
rtapl tapm tapl 4.75k
rtapn tapl vrefn 4.75k

* summing nodes held at VCM, as the OTA would hold them; the outputs step apart after the clock
vholdp s1p 0 {vcm}
vholdn s1n 0 {vcm}
vyp y1p 0 pwl(0 {vcm} 1100n {vcm} 1101n {vcm + vstep})
vyn y1n 0 pwl(0 {vcm} 1100n {vcm} 1101n {vcm - vstep})

* Each meter integrates its summing-node current on 1 pF inside the simulator, which keeps the charge
* exact. Integrating the saved current afterwards lost about 1% of it at a 0.5 ns step.
fmeterp 0 qp vholdp 1
cmeterp qp 0 1p
rmeterp qp 0 1e15
fmetern 0 qn vholdn 1
cmetern qn 0 1p
rmetern qn 0 1e15

* Leakage at the operating point would charge the meters to tens of volts and swamp reltol.
.ic v(qp)=0 v(qn)=0

xsc vdd vss inp inn vcm vrefp vrefn taph tapm tapl s1p s1n y1p y1n
+ p1 p1d p2 p2d dp dn sin th tl ts rst loris_int1_sc

.control
save v(qp) v(qn)
tran 0.2n 1.3u 0 0.5n

* Cs1 while P2 is on, from before its rising edge to before its falling edge; Ci1 across the output step
meas tran qp1 find v(qp) at=583n
meas tran qp2 find v(qp) at=1069n
meas tran qp3 find v(qp) at=1290n
meas tran qn1 find v(qn) at=583n
meas tran qn2 find v(qn) at=1069n
meas tran qn3 find v(qn) at=1290n
let cs = ((qn2 - qn1) - (qp2 - qp1)) * 1e-12 / ((vcm + vin - vrefn) - (vcm - vin - vrefp))
let ci = ((qp3 - qp2) - (qn3 - qn2)) * 1e-12 / (2 * vstep)
let a1 = cs / ci
let error = (a1 / 0.2 - 1) * 100
let cs_ff = cs * 1e15
let ci_ff = ci * 1e15
echo "a1_error_pct = $&error"
echo "cs_ff = $&cs_ff"
echo "ci_ff = $&ci_ff"
.endc
.end
