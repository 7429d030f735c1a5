* ota1_gain: loris_ota1 gain over the output swing, clocked integrator staircase

* supplies, bias and references
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
xbias vdd 0 ibn ibn2 ready loris_bias
rb2 ibn2 0 300k

* non-overlapping phases through 100 ohm, 1 ns edges
vp1 p1s 0 pulse(0 {vdd} 10n 1n 1n 468n 976.5625n)
rp1 p1s p1 100
vp1b p1bs 0 pulse({vdd} 0 10n 1n 1n 468n 976.5625n)
rp1b p1bs p1b 100
vp2 p2s 0 pulse(0 {vdd} 498n 1n 1n 468n 976.5625n)
rp2 p2s p2 100
vrst rsts 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
rrst rsts rst 100
vrstb rstbs 0 pwl(0 0 4u 0 4.001u {vdd})
rrstb rstbs rstb 100

* differential input through 1 kohm: 0 until 20 us, then 52 mV for 30 clocks (output to about +0.3 V),
* then -52 mV for 60 clocks (output to -0.31 V), 10.4 mV of output a clock
vinp inps 0 pwl(0 {vcm} 20u {vcm} 20.001u {vcm+0.026} 49.3u {vcm+0.026} 49.301u {vcm-0.026})
vinn inns 0 pwl(0 {vcm} 20u {vcm} 20.001u {vcm-0.026} 49.3u {vcm-0.026} 49.301u {vcm+0.026})
rinp inps inp 1k
rinn inns inn 1k

* integrator 1 network: Cs1 1 pF samples the input in phase 1 and is shorted to VCM into the
* summing node in phase 2, Ci1 5 pF, 8 fF of summing-node wiring
xcsp bp tp cap_cmim w=25.6u l=25.6u
xcsn bn tn cap_cmim w=25.6u l=25.6u
xb1p bp p1 inp 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1n bn p1 inn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2p bp p2 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2n bn p2 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1p tp p1 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1n tn p1 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2p tp p2 sp 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2n tn p2 sn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcip sp outp cap_cmim w=57.5u l=57.5u
xcin sn outn cap_cmim w=57.5u l=57.5u
cwsp sp 0 8f
cwsn sn 0 8f
xsrp sp rst vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsrn sn rst vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OTA with Cs2 0.25 pF and wiring as load
xdut vdd 0 sn sp outp outn vcm ibn p1 p1b rst rstb loris_ota1
xcs2p outp 0 cap_cmim w=12.8u l=12.8u
xcs2n outn 0 cap_cmim w=12.8u l=12.8u
cwyp outp 0 12f
cwyn outn 0 12f

.control
set num_threads=1
let tclk = 976.5625n
save vdd vcm outp outn sp sn xdut.o1p xdut.o1n xdut.lvl1 xdut.well1 xdut.well2
+ @n.xdut.xm2p.nsg13_lv_nmos[vds] @n.xdut.xm2p.nsg13_lv_nmos[vdss]
+ @n.xdut.xm2n.nsg13_lv_nmos[vds] @n.xdut.xm2n.nsg13_lv_nmos[vdss]
+ @n.xdut.xmsxp.nsg13_lv_nmos[vds] @n.xdut.xmsxp.nsg13_lv_nmos[vdss]
+ @n.xdut.xmsxn.nsg13_lv_nmos[vds] @n.xdut.xmsxn.nsg13_lv_nmos[vdss]
+ @n.xdut.xmsfp.nsg13_lv_nmos[vds] @n.xdut.xmsfp.nsg13_lv_nmos[vdss]
+ @n.xdut.xmsfn.nsg13_lv_nmos[vds] @n.xdut.xmsfn.nsg13_lv_nmos[vdss]
+ @n.xdut.xmcp.nsg13_lv_nmos[vds] @n.xdut.xmcp.nsg13_lv_nmos[vdss]
+ @n.xdut.xmcn.nsg13_lv_nmos[vds] @n.xdut.xmcn.nsg13_lv_nmos[vdss]
tran 2n 111u
linearize v(vdd) v(vcm) v(outp) v(outn) v(sp) v(sn) v(xdut.o1p) v(xdut.o1n) v(xdut.lvl1) v(xdut.well1) v(xdut.well2)
+ @n.xdut.xm2p.nsg13_lv_nmos[vds] @n.xdut.xm2p.nsg13_lv_nmos[vdss]
+ @n.xdut.xm2n.nsg13_lv_nmos[vds] @n.xdut.xm2n.nsg13_lv_nmos[vdss]
+ @n.xdut.xmsxp.nsg13_lv_nmos[vds] @n.xdut.xmsxp.nsg13_lv_nmos[vdss]
+ @n.xdut.xmsxn.nsg13_lv_nmos[vds] @n.xdut.xmsxn.nsg13_lv_nmos[vdss]
+ @n.xdut.xmsfp.nsg13_lv_nmos[vds] @n.xdut.xmsfp.nsg13_lv_nmos[vdss]
+ @n.xdut.xmsfn.nsg13_lv_nmos[vds] @n.xdut.xmsfn.nsg13_lv_nmos[vdss]
+ @n.xdut.xmcp.nsg13_lv_nmos[vds] @n.xdut.xmcp.nsg13_lv_nmos[vdss]
+ @n.xdut.xmcn.nsg13_lv_nmos[vds] @n.xdut.xmcn.nsg13_lv_nmos[vdss]

let vod = v(outp) - v(outn)
let vid = v(sn) - v(sp)

* wells: largest forward bias of a load source (VDD) against its well
let fwd1 = v(vdd) - v(xdut.well1)
let fwd2 = v(vdd) - v(xdut.well2)
let well1_fwd_v = vecmax(fwd1)
let well2_fwd_v = vecmax(fwd2)
echo "well1_fwd_v = $&well1_fwd_v"
echo "well2_fwd_v = $&well2_fwd_v"
let well_forward_v = well1_fwd_v
if well2_fwd_v > well1_fwd_v
  let well_forward_v = well2_fwd_v
end
echo "well_forward_v = $&well_forward_v"

* stage levels over the last clock before the ramps
let i1 = floor(18.5u / 2n + 0.5)
let i2 = floor(19.5u / 2n + 0.5)
let o1cm = (v(xdut.o1p) + v(xdut.o1n)) / 2
let o2cm = (v(outp) + v(outn)) / 2
let e1 = o1cm - v(xdut.lvl1)
let e2 = o2cm - v(vcm)
let stage1_level_v = mean(o1cm[i1,i2])
let stage2_level_v = mean(o2cm[i1,i2])
let stage1_error_mv = mean(e1[i1,i2]) * 1000
let stage2_error_mv = mean(e2[i1,i2]) * 1000
echo "stage1_level_v = $&stage1_level_v"
echo "stage2_level_v = $&stage2_level_v"
echo "stage1_error_mv = $&stage1_error_mv"
echo "stage2_error_mv = $&stage2_error_mv"

* headroom (vds minus vdsat) of the second-stage and fold devices
let cs = @n.xdut.xm2p.nsg13_lv_nmos[vds] - @n.xdut.xm2p.nsg13_lv_nmos[vdss]
let csn = @n.xdut.xm2n.nsg13_lv_nmos[vds] - @n.xdut.xm2n.nsg13_lv_nmos[vdss]
let fsx = @n.xdut.xmsxp.nsg13_lv_nmos[vds] - @n.xdut.xmsxp.nsg13_lv_nmos[vdss]
let fsxn = @n.xdut.xmsxn.nsg13_lv_nmos[vds] - @n.xdut.xmsxn.nsg13_lv_nmos[vdss]
let fsf = @n.xdut.xmsfp.nsg13_lv_nmos[vds] - @n.xdut.xmsfp.nsg13_lv_nmos[vdss]
let fsfn = @n.xdut.xmsfn.nsg13_lv_nmos[vds] - @n.xdut.xmsfn.nsg13_lv_nmos[vdss]
let fc = @n.xdut.xmcp.nsg13_lv_nmos[vds] - @n.xdut.xmcp.nsg13_lv_nmos[vdss]
let fcn = @n.xdut.xmcn.nsg13_lv_nmos[vds] - @n.xdut.xmcn.nsg13_lv_nmos[vdss]

* end of phase 2 of each ramp clock: 60 readings from one end of the swing to the other
let n = 60
let vo = vector(n)
let vi = vector(n)
let mc = vector(n)
let mf = vector(n)
let pair = vector(2)
let six = vector(6)
let k = 0
while k < n
  let i = floor((10n + (51 + k) * tclk - 5n) / 2n + 0.5)
  let vo[k] = vod[i]
  let vi[k] = vid[i]
  let pair[0] = cs[i]
  let pair[1] = csn[i]
  let mc[k] = vecmin(pair)
  let six[0] = fsx[i]
  let six[1] = fsxn[i]
  let six[2] = fsf[i]
  let six[3] = fsfn[i]
  let six[4] = fc[i]
  let six[5] = fcn[i]
  let mf[k] = vecmin(six)
  let k = k + 1
end

* gain over windows of five clocks (40 mV of output); the ends are the first and last windows
let w = 5
let g = vector(n - w)
let k = 0
while k < n - w
  let g[k] = 20 * log10(abs((vo[k + w] - vo[k]) / (vi[k + w] - vi[k])))
  let k = k + 1
end
let gain_first = g[0]
let gain_last = g[n - w - 1]
let gain_min_db = vecmin(g)
if vo[0] < vo[n - 1]
  let gain_neg_db = gain_first
  let gain_pos_db = gain_last
  let cs_margin_neg_v = mc[0]
  let cs_margin_pos_v = mc[n - 1]
  let fold_margin_neg_v = mf[0]
  let fold_margin_pos_v = mf[n - 1]
else
  let gain_neg_db = gain_last
  let gain_pos_db = gain_first
  let cs_margin_neg_v = mc[n - 1]
  let cs_margin_pos_v = mc[0]
  let fold_margin_neg_v = mf[n - 1]
  let fold_margin_pos_v = mf[0]
end
let vo_first = vo[0]
let vo_last = vo[n - 1]
echo "ramp from $&vo_first to $&vo_last V"
echo "gain_min_db = $&gain_min_db"
echo "gain_neg_db = $&gain_neg_db"
echo "gain_pos_db = $&gain_pos_db"
echo "cs_margin_neg_v = $&cs_margin_neg_v"
echo "cs_margin_pos_v = $&cs_margin_pos_v"
echo "fold_margin_neg_v = $&fold_margin_neg_v"
echo "fold_margin_pos_v = $&fold_margin_pos_v"
.endc
.end
