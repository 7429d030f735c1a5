* ota2_noise: loris_ota2 noise in the phase-2 network of integrator 2
.param tclk=976.5625n trst=4u tstop=30u
.csparam vsupply = {vdd}

* The OTA comes first, so its mismatch draws match those of the other OTA2 decks of the
* characterisation.
xdut vdd 0 sni sp outp outn vcm ibn p1 p1b rst rstb loris_ota2
vnin sni sn dc 0 ac 1

* supplies, bias and references
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
xbias vdd 0 ibn1 ibn ready loris_bias
rb1 ibn1 0 150k

* non-overlapping phases through 100 ohm, 1 ns edges, reset asserted and both phases off at dc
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

* integrator 2 network with no input: Cs2 and Cd2 top plates on VCM in phase 1 and on the summing
* nodes in phase 2, bottom plates on VCM, Ci2 0.5 pF, 5 fF of summing-node wiring
xcsp tp vcm cap_cmim w=12.85u l=12.85u
xcsn tn vcm cap_cmim w=12.85u l=12.85u
xcdp tp vcm cap_cmim w=8.11u l=8.11u
xcdn tn vcm cap_cmim w=8.11u l=8.11u
xs1p tp p1 vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1n tn p1 vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2p tp p2 sp 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2n tn p2 sn 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Both switches of each top plate are off at time zero, so the plates start at VCM.
.ic v(tp)={vcm} v(tn)={vcm}
xcip sp outp cap_cmim w=18.21u l=18.21u
xcin sn outn cap_cmim w=18.21u l=18.21u
cwsp sp 0 5f
cwsn sn 0 5f
xsrp sp rst vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsrn sn rst vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* load: the comparator input and 8 fF of wiring on each output
xcmp vdd 0 outp outn p1 q qb loris_comparator
cwyp outp 0 8f
cwyn outn 0 8f

* bench fixture for .op and .noise as in benches/ota1_noise.sp, noiseless and open during the
* transient
vfw1p xdut.o1p fw1p dc 0
rfw1p fw1p xdut.well1 1e15 noisy=0
vfw1n xdut.o1n fw1n dc 0
rfw1n fw1n xdut.well1 1e15 noisy=0
vfw2p outp fw2p dc 0
rfw2p fw2p xdut.well2 1e15 noisy=0
vfw2n outn fw2n dc 0
rfw2n fw2n xdut.well2 1e15 noisy=0
vhsp hsp 0 dc 0
rhsp hsp sp 1e15 noisy=0
vhsn hsn 0 dc 0
rhsn hsn sn 1e15 noisy=0
vfsp outp fsp dc 0
rfsp fsp sp 1e15 noisy=0
vfsn outn fsn dc 0
rfsn fsn sn 1e15 noisy=0

.control
set num_threads=1
let tclk = 976.5625n
let tstop = 30u
save outp outn sp sn xdut.o1p xdut.o1n xdut.well1 xdut.well2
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

* summing-node noise above half the clock rate, which the end of phase 2 leaves on Cs2 and Cd2
delete all
set sqrnoise
noise v(sp, sn) vnin dec 20 512k 1g 1
let sampled_sum_v2 = onoise_total
echo "sampled_sum_v2 = $&sampled_sum_v2"

* in-band noise, referred to the OTA input
noise v(outp, outn) vnin dec 20 20 2k 1
let noise_in_band_v2 = inoise_total
echo "noise_in_band_v2 = $&noise_in_band_v2"

.include model/char/noise_points.inc
.endc
.end
