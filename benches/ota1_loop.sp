* ota1_loop: loris_ota1 loop gain in the phase-2 and phase-1 networks
.param tclk=976.5625n trst=4u tstop=30u
.csparam vsupply = {vdd}

* supplies, bias and references
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
xbias vdd 0 ibn ibn2 ready loris_bias
rb2 ibn2 0 300k

* non-overlapping phases through 100 ohm, 1 ns edges; the dc values are the phase-2 state for .op and .ac
vp1 p1s 0 dc 0 pulse(0 {vdd} 10n 1n 1n 468n {tclk})
rp1 p1s p1 100
vp1b p1bs 0 dc {vdd} pulse({vdd} 0 10n 1n 1n 468n {tclk})
rp1b p1bs p1b 100
vp2 p2s 0 dc {vdd} pulse(0 {vdd} 498n 1n 1n 468n {tclk})
rp2 p2s p2 100
vrst rsts 0 dc 0 pwl(0 {vdd} {trst} {vdd} {trst+1n} 0)
rrst rsts rst 100
vrstb rstbs 0 dc {vdd} pwl(0 0 {trst} 0 {trst+1n} {vdd})
rrstb rstbs rstb 100

* integrator network with no input: Cs1 top plates on VCM in phase 1 and on the summing nodes in
* phase 2, bottom plates on VCM, Ci1 5 pF, 8 fF of summing-node wiring
xcsp tp vcm cap_cmim w=25.6u l=25.6u
xcsn tn vcm cap_cmim w=25.6u l=25.6u
xs1p tp p1 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1n tn p1 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2p tp p2 sp 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2n tn p2 sn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
let t_o1cm = (a_o1p + a_o1n) / 2
let t_outcm = (a_outp + a_outn) / 2
let t_sum = (a_sp + a_sn) / 2
set t_o1cm = "$&t_o1cm"
set t_outcm = "$&t_outcm"
set t_sum = "$&t_sum"
set t_w1 = "$&a_w1"

let d = a_o1p - a_w1
alter vfw1p dc = d
let d = a_o1n - a_w1
alter vfw1n dc = d
let d = a_outp - a_w2
alter vfw2p dc = d
let d = a_outn - a_w2
alter vfw2n dc = d
let d = a_outp - a_sp
alter vfsp dc = d
let d = a_outn - a_sn
alter vfsn dc = d
alter rfw1p = 1e8
alter rfw1n = 1e8
alter rfw2p = 1e8
alter rfw2n = 1e8
alter vhsp dc = a_sp
alter vhsn dc = a_sn
alter rfsp = 1e8
alter rfsn = 1e8
alter rhsp = 1e6
alter rhsn = 1e6

op
let o1cm = (v(xdut.o1p) + v(xdut.o1n)) / 2
let outcm = (v(outp) + v(outn)) / 2
let w1 = v(xdut.well1)
let sumcm = (v(sp) + v(sn)) / 2
echo "fixture check, transient against op: stage 1 $t_o1cm $&o1cm, stage 2 $t_outcm $&outcm, well 1 $t_w1 $&w1, summing node $t_sum $&sumcm"

* phase-2 network
.include benches/loop_gain.inc
if found = 1
  echo "pm_deg = $&pm_now"
  echo "ugf_mhz = $&ugf_now"
end

* phase-1 network: Cs1 off the summing nodes, so the feedback factor is higher
set vsup = "$&vsupply"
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
