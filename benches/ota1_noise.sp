* ota1_noise: loris_ota1 noise in the phase-2 network, 20 Hz to 2 kHz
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
* Both switches of each top plate are off at time zero, so only leakage would place it and the
* first operating point fails. The plates start at VCM instead.
.ic v(tp)={vcm} v(tn)={vcm}
xcip sp outp cap_cmim w=57.5u l=57.5u
xcin sn outn cap_cmim w=57.5u l=57.5u
cwsp sp 0 8f
cwsn sn 0 8f
xsrp sp rst vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsrn sn rst vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* load: Cs2 0.25 pF and 12 fF of wiring on each output
xcs2p outp 0 cap_cmim w=12.8u l=12.8u
xcs2n outn 0 cap_cmim w=12.8u l=12.8u
cwyp outp 0 12f
cwyn outn 0 12f

* noise input in series with the OTA's positive input; referred there, the OTA's own noise reads
* as the modulator input noise for in-band (slow) noise, because the summing node holds the same
* offset in both phases
xdut vdd 0 sni sp outp outn vcm ibn p1 p1b rst rstb loris_ota1
vnin sni sn dc 0 ac 1

* probes: one Cs1 of the network for its kT/C, and the corner's temperature
xcprobe cprobe 0 cap_cmim w=25.6u l=25.6u
vcprobe cprobe 0 dc 0 ac 0
btemp tempc 0 v=temper
rtemp tempc 0 1g noisy=0

* bench fixture for .op and .noise, noiseless and open (1e15 ohm) during the transient. The wells take the
* detector's dc law (well minus stage output as the transient left it) through 100 Mohm. The
* summing nodes are held at their transient values through 1 Mohm (about the Cs1 refresh), with
* 100 Mohm from the outputs closing the dc loop for the differential mode.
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
save outp outn sp sn xdut.o1p xdut.o1n xdut.well1 xdut.well2 tempc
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

* Cs1 at this corner; the saves of the transient would leave the small-signal analyses without data
let tempk = v(tempc) + 273.15
set tempk = "$&tempk"
delete all
alter vcprobe ac = 1
ac dec 20 100k 1g
let cs1_f = mag(i(vcprobe)[0]) / (2 * pi * real(frequency[0]))
set cs1_f = "$&cs1_f"
echo "cs1_f = $&cs1_f"
alter vcprobe ac = 0

* Summing-node noise of the closed phase-2 loop above half the clock rate. Cs1 leaves the summing
* nodes with this noise on it at the end of phase 2, and the sampling folds it into the band.
set sqrnoise
noise v(sp, sn) vnin dec 20 512k 1g 1
let sampled_sum_v2 = onoise_total
set sampled_sum_v2 = "$&sampled_sum_v2"

* in-band noise
noise v(outp, outn) vnin dec 20 20 2k 1
* the integrated noise is now the current plot

* in-band total in V^2, referred to the OTA input
* The extracted OTA names each finger by its place in the layout, so the total is not split by
* device group here.
let noise_in_band_v2 = inoise_total

* Sampled terms, in band after the decimation by 256: the OTA noise that the end of phase 2
* samples, and 4kT/C of Cs1.
let sampled_thermal_v2 = $sampled_sum_v2 / 256
let ktc_v2 = 4 * 1.380649e-23 * $tempk / ($cs1_f * 256)
let noise_total_v2 = noise_in_band_v2 + sampled_thermal_v2 + ktc_v2
let dr_estimate_db = 10 * log10(0.08 / noise_total_v2)
echo "noise_in_band_v2 = $&noise_in_band_v2"
echo "sampled_sum_v2 = $sampled_sum_v2"
echo "sampled_thermal_v2 = $&sampled_thermal_v2"
echo "ktc_v2 = $&ktc_v2"
echo "noise_total_v2 = $&noise_total_v2"
* an estimate from .noise of the continuous phase-2 network with the two sampled terms added
echo "dr_estimate_db = $&dr_estimate_db"
.endc
.end
