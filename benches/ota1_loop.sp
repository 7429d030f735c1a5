* ota1_loop: loris_ota1 loop gain in the phase-2 and phase-1 networks
.param tclk=976.5625n trst=4u tstop=30u
.csparam vsupply = {vdd}

* supplies, bias and references
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
xbias vdd 0 ibn ibn2 ready loris_bias
rb2 ibn2 0 300k

* non-overlapping phases through 100 ohm, 1 ns edges
* The dc values are the time-zero state, reset asserted and both phases off, so the transient
* starts from an operating point that the reset switches define. The fixture sets phase 2 later.
vp1 p1s 0 dc 0 pulse(0 {vdd} 10n 1n 1n 468n {tclk})
rp1 p1s p1 100
vp1b p1bs 0 dc {vdd} pulse({vdd} 0 10n 1n 1n 468n {tclk})
rp1b p1bs p1b 100
vp2 p2s 0 dc 0 pulse(0 {vdd} 498n 1n 1n 468n {tclk})
rp2 p2s p2 100
vrst rsts 0 dc {vdd} pwl(0 {vdd} {trst} {vdd} {trst+1n} 0)
rrst rsts rst 100
vrstb rstbs 0 dc 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
rrstb rstbs rstb 100

* integrator network with no input: Cs1 top plates on VCM in phase 1 and on the summing nodes in
* phase 2, bottom plates on VCM, Ci1 5 pF, 8 fF of summing-node wiring
xcsp tp vcm cap_cmim w=25.6u l=25.6u
xcsn tn vcm cap_cmim w=25.6u l=25.6u
xs1p tp p1 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1n tn p1 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2p tp p2 sp 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2n tn p2 sn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Both switches of each Cs1 top plate are off at time zero, so only leakage would place it and the
* first operating point fails. The plates start at VCM instead.
.ic v(tp)={vcm} v(tn)={vcm}
xcip sp yp cap_cmim w=57.5u l=57.5u
xcin sn yn cap_cmim w=57.5u l=57.5u
cwsp sp 0 8f
cwsn sn 0 8f
xsrp sp rst vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsrn sn rst vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* load: Cs2 0.25 pF and 12 fF of wiring on each output
xcs2p yp 0 cap_cmim w=12.8u l=12.8u
xcs2n yn 0 cap_cmim w=12.8u l=12.8u
cwyp yp 0 12f
cwyn yn 0 12f

* loop break at the OTA outputs (voltage and current injection, differential)
xdut vdd 0 sn sp outp outn vcm ibn p1 p1b rst rstb loris_ota1
vinjp outp yp dc 0 ac 0
vinjn outn yn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* bench fixture for .op and .ac, open (1e15 ohm) during the transient. The wells take the
* detector's dc law (well minus stage output as the transient left it) through 100 Mohm. The
* summing nodes are held at their transient values through 1 Mohm (about the Cs1 refresh), with
* 100 Mohm from the outputs closing the dc loop for the differential mode.
vfw1p xdut.o1p fw1p dc 0
rfw1p fw1p xdut.well1 1e15
vfw1n xdut.o1n fw1n dc 0
rfw1n fw1n xdut.well1 1e15
vfw2p outp fw2p dc 0
rfw2p fw2p xdut.well2 1e15
vfw2n outn fw2n dc 0
rfw2n fw2n xdut.well2 1e15
vhsp hsp 0 dc 0
rhsp hsp sp 1e15
vhsn hsn 0 dc 0
rhsn hsn sn 1e15
vfsp outp fsp dc 0
rfsp fsp sp 1e15
vfsn outn fsn dc 0
rfsn fsn sn 1e15

.control
set num_threads=1
let tclk = 976.5625n
let tstop = 30u
save outp outn sp sn xdut.o1p xdut.o1n xdut.well1 xdut.well2 vinjp#branch vinjn#branch
tran 2n $&tstop

* averages over the last clock period, on a uniform time grid
linearize v(outp) v(outn) v(sp) v(sn) v(xdut.o1p) v(xdut.o1n) v(xdut.well1) v(xdut.well2)
let i2 = floor((10n + floor((tstop - 10n) / tclk) * tclk) / 2n + 0.5)
let i1 = i2 - floor(tclk / 2n + 0.5)
let a_o1p = mean(v(xdut.o1p)[i1,i2])
let a_o1n = mean(v(xdut.o1n)[i1,i2])
let a_outp = mean(v(outp)[i1,i2])
let a_outn = mean(v(outn)[i1,i2])
let a_sp = mean(v(sp)[i1,i2])
let a_sn = mean(v(sn)[i1,i2])
let a_w1 = mean(v(xdut.well1)[i1,i2])
let a_w2 = mean(v(xdut.well2)[i1,i2])
set vsup = "$&vsupply"
set sum_hold = 1e6
.include benches/op_fixture.inc

* phase-2 network
.include benches/loop_gain.inc
if found = 1
  echo "pm_deg = $&pm_now"
  echo "ugf_mhz = $&ugf_now"
end

* phase-1 network: Cs1 off the summing nodes, so the feedback factor is higher
alter vp1 dc = $vsup
alter vp1b dc = 0
alter vp2 dc = 0

.include benches/loop_gain.inc
if found = 1
  echo "pm_p1_deg = $&pm_now"
  echo "ugf_p1_mhz = $&ugf_now"
end
.endc
.end
