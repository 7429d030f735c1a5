* ota1_cm_loop: loris_ota1 common-mode loop gain in both phases, and a 20 mV common-mode kick

* supplies, bias and references
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
xbias vdd 0 ibn ibn2 ready loris_bias
rb2 ibn2 0 300k

* non-overlapping phases through 100 ohm, 1 ns edges
* The dc values are the time-zero state, reset asserted and both phases off, so the transient
* starts from an operating point that the reset switches define. The fixture sets phase 2 later.
vp1 p1s 0 dc 0 pulse(0 {vdd} 10n 1n 1n 468n 976.5625n)
rp1 p1s p1 100
vp1b p1bs 0 dc {vdd} pulse({vdd} 0 10n 1n 1n 468n 976.5625n)
rp1b p1bs p1b 100
vp2 p2s 0 dc 0 pulse(0 {vdd} 498n 1n 1n 468n 976.5625n)
rp2 p2s p2 100
vrst rsts 0 dc {vdd} pwl(0 {vdd} 4u {vdd} 4.001u 0)
rrst rsts rst 100
vrstb rstbs 0 dc 0 pwl(0 0 4u 0 4.001u {vdd})
rrstb rstbs rstb 100

* integrator network with no input: Cs1 top plates on VCM in phase 1 and on the summing nodes in
* phase 2, bottom plates on VCM, Ci1 5 pF, 8 fF of summing-node wiring
xcsp tp vcm cap_cmim w=25.6u l=25.6u
xcsn tn vcm cap_cmim w=25.6u l=25.6u
xs1p tp p1 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1n tn p1 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2p tp p2 sp 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2n tn p2 sn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Both switches of each top plate are off at time zero, so only leakage would place it and the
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

* common-mode kick of about 20 mV at 30 us
vkick kick 0 pwl(0 0 30u 0 30.001u 1)
xckp kick yp cap_cmim w=8u l=8u
xckn kick yn cap_cmim w=8u l=8u

* loop break at the OTA outputs (voltage and current injection, common mode)
xdut vdd 0 sn sp outp outn vcm ibn p1 p1b rst rstb loris_ota1
vinjp outp yp dc 0 ac 0
vinjn outn yn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* bench fixture for .op and .ac, open (1e15 ohm) during the transient. The wells take the
* detector's dc law (well minus stage output as the transient left it) through 100 Mohm. The
* summing nodes are held at their transient values through 1 Mohm, with 100 Mohm from the outputs
* closing the dc loop for the differential mode. Each summing-node path has a 1 GH inductor in
* series for the analyses, so above 10 kHz the fixture is over 60 Tohm and the loop gain is the
* circuit's own. A plain 1 Tohm hold lost to the leakage at the summing nodes and left them 0.22 V
* off at ff_hot.
vfw1p xdut.o1p fw1p dc 0
rfw1p fw1p xdut.well1 1e15
vfw1n xdut.o1n fw1n dc 0
rfw1n fw1n xdut.well1 1e15
vfw2p outp fw2p dc 0
rfw2p fw2p xdut.well2 1e15
vfw2n outn fw2n dc 0
rfw2n fw2n xdut.well2 1e15
vhsp hsp 0 dc 0
rhsp hsp lhsp 1e15
lhsp lhsp sp 1n
vhsn hsn 0 dc 0
rhsn hsn lhsn 1e15
lhsn lhsn sn 1n
vfsp outp fsp dc 0
rfsp fsp lfsp 1e15
lfsp lfsp sp 1n
vfsn outn fsn dc 0
rfsn fsn lfsn 1e15
lfsn lfsn sn 1n

.control
set num_threads=1
let tclk = 976.5625n
save vdd outp outn sp sn xdut.o1p xdut.o1n xdut.well1 xdut.well2 vinjp#branch vinjn#branch
tran 2n 42u
linearize v(vdd) v(outp) v(outn) v(sp) v(sn) v(xdut.o1p) v(xdut.o1n) v(xdut.well1) v(xdut.well2)
let vsup = v(vdd)[0]
set vsup = "$&vsup"

* common-mode kick: deviation 20 ns after it and ten clocks later, each at the end of phase 2
let ocm = (v(outp) + v(outn)) / 2
let tk = 30u
let tb = 10n + floor((tk - 10n) / tclk) * tclk - 5n
let ib = floor(tb / 2n + 0.5)
let ia = floor((tk + 20n) / 2n + 0.5)
let ie = floor((tb + 11 * tclk) / 2n + 0.5)
let kick = abs(ocm[ia] - ocm[ib])
let cm_kick_ratio = abs(ocm[ie] - ocm[ib]) / kick
let cm_kick_decays = 0
if cm_kick_ratio < 0.5
  let cm_kick_decays = 1
end
echo "cm_kick_ratio = $&cm_kick_ratio"
echo "cm_kick_decays = $&cm_kick_decays"

* fixture values, averages over the last clock before the kick
let i2 = ib + 3
let i1 = i2 - floor(tclk / 2n + 0.5)
let a_o1p = mean(v(xdut.o1p)[i1,i2])
let a_o1n = mean(v(xdut.o1n)[i1,i2])
let a_outp = mean(v(outp)[i1,i2])
let a_outn = mean(v(outn)[i1,i2])
let a_sp = mean(v(sp)[i1,i2])
let a_sn = mean(v(sn)[i1,i2])
let a_w1 = mean(v(xdut.well1)[i1,i2])
let a_w2 = mean(v(xdut.well2)[i1,i2])
set sum_hold = 1e6
* The inductors stay at 1 nH through the transient, where 1 GH in series with the open 1e15 ohm
* stopped the run in its first picoseconds, and take their value only for the analyses.
alter lhsp = 1e9
alter lhsn = 1e9
alter lfsp = 1e9
alter lfsn = 1e9
.include benches/op_fixture.inc

* phase 1 network (Cs1 on VCM)
alter vp1 dc = $vsup
alter vp1b dc = 0
alter vp2 dc = 0
alter iinjp ac = 0
alter iinjn ac = 0
alter vinjp ac = 1
alter vinjn ac = 1
ac dec 40 10k 1g
let vx1 = (v(outp) + v(outn)) / 2
let ix1 = (vinjp#branch + vinjn#branch) / 2
set vplot = $curplot
alter vinjp ac = 0
alter vinjn ac = 0
alter iinjp ac = 1
alter iinjn ac = 1
ac dec 40 10k 1g
let vx2 = (v(outp) + v(outn)) / 2
let ix2 = (vinjp#branch + vinjn#branch) / 2
let tcm = abs(-1 / (1 - 1 / (2 * ({$vplot}.ix1 * vx2 - {$vplot}.vx1 * ix2) + {$vplot}.vx1 + ix2)))
let cm_loop_max_p1 = vecmax(tcm)
echo "cm_loop_max_p1 = $&cm_loop_max_p1"

* phase 2 network (Cs1 on the summing nodes)
alter vp1 dc = 0
alter vp1b dc = $vsup
alter vp2 dc = $vsup
alter iinjp ac = 0
alter iinjn ac = 0
alter vinjp ac = 1
alter vinjn ac = 1
ac dec 40 10k 1g
let vx1 = (v(outp) + v(outn)) / 2
let ix1 = (vinjp#branch + vinjn#branch) / 2
set vplot = $curplot
alter vinjp ac = 0
alter vinjn ac = 0
alter iinjp ac = 1
alter iinjn ac = 1
ac dec 40 10k 1g
let vx2 = (v(outp) + v(outn)) / 2
let ix2 = (vinjp#branch + vinjn#branch) / 2
let tcm = abs(-1 / (1 - 1 / (2 * ({$vplot}.ix1 * vx2 - {$vplot}.vx1 * ix2) + {$vplot}.vx1 + ix2)))
let cm_loop_max_p2 = vecmax(tcm)
echo "cm_loop_max_p2 = $&cm_loop_max_p2"
.endc
.end
