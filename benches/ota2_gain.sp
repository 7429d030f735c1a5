* ota2_gain: loris_ota2 gain, stage levels and headroom over integrator 2's swing, clocked staircase

* A gain reading spans ten clocks, 100 mV of output and 100 uV at the summing nodes at 60 dB.
.option reltol=1e-5 vntol=1e-9

* supplies, bias and references
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
xbias vdd 0 ibn1 ibn ready loris_bias
rb1 ibn1 0 150k

* non-overlapping phases through 100 ohm, 1 ns edges
vp1 p1s 0 pulse(0 {vdd} 10n 1n 1n 468n 976.5625n)
rp1 p1s p1 100
vp1b p1bs 0 pulse({vdd} 0 10n 1n 1n 468n 976.5625n)
rp1b p1bs p1b 100
vp2 p2s 0 pulse(0 {vdd} 498n 1n 1n 468n 976.5625n)
rp2 p2s p2 100
vrst rsts 0 pwl(0 {vdd} 8u {vdd} 8.001u 0)
rrst rsts rst 100
vrstb rstbs 0 pwl(0 0 8u 0 8.001u {vdd})
rrstb rstbs rstb 100

* differential input through 1 kohm: 0 for 28 clocks after the reset, then 40 mV for 20 clocks
* (output to about +0.40 V), then -20 mV for 80 clocks (output to about -0.40 V), 10 mV of output
* a clock. The ends lie 0.16 V beyond the +-0.24 V that integrator 2 swings.
vinp inps 0 pwl(0 {vcm} 35.625u {vcm} 35.626u {vcm+0.02} 55.15625u {vcm+0.02} 55.15725u {vcm-0.01})
vinn inns 0 pwl(0 {vcm} 35.625u {vcm} 35.626u {vcm-0.02} 55.15625u {vcm-0.02} 55.15725u {vcm+0.01})
rinp inps inp 1k
rinn inns inn 1k

* integrator 2 network: Cs2 0.25 pF samples the input in phase 1 and is shorted to VCM into the
* summing node in phase 2, Cd2 0.1 pF with its bottom plate on VCM, Ci2 0.5 pF, the switches of
* loris_int2_sc and the wiring of loris_int2
xcsp bp tp cap_cmim w=12.85u l=12.85u
xcsn bn tn cap_cmim w=12.85u l=12.85u
xcdp tp vcm cap_cmim w=8.11u l=8.11u
xcdn tn vcm cap_cmim w=8.11u l=8.11u
xb1p bp p1 inp 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb1n bn p1 inn 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb2p bp p2 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2n bn p2 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1p tp p1 vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1n tn p1 vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2p tp p2 sp 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2n tn p2 sn 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcip sp outp cap_cmim w=18.21u l=18.21u
xcin sn outn cap_cmim w=18.21u l=18.21u
xsrp sp rst vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsrn sn rst vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xryp outp rst vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xryn outn rst vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cwtp tp 0 4f
cwtn tn 0 4f
cwsp sp 0 5f
cwsn sn 0 5f

* OTA on its own supply branch, loaded by the comparator and the output wiring
vota vdd vdda 0
xdut vdda 0 sn sp outp outn vcm ibn p1 p1b rst rstb loris_ota2
xcmp vdd 0 outp outn p1 q qb loris_comparator
cwyp outp 0 8f
cwyn outn 0 8f

.control
set num_threads=1
let tclk = 976.5625n
save vdd vcm vota#branch outp outn sp sn xdut.o1p xdut.o1n xdut.lvl1 xdut.well1 xdut.well2 xdut.fp xdut.fn xdut.twin xdut.pbd xdut.fold
save @n.xdut.xminp.nsg13_lv_pmos[vds] @n.xdut.xminp.nsg13_lv_pmos[vdss]
save @n.xdut.xminn.nsg13_lv_pmos[vds] @n.xdut.xminn.nsg13_lv_pmos[vdss]
save @n.xdut.xmsfp.nsg13_lv_nmos[vds] @n.xdut.xmsfp.nsg13_lv_nmos[vdss]
save @n.xdut.xmsfn.nsg13_lv_nmos[vds] @n.xdut.xmsfn.nsg13_lv_nmos[vdss]
save @n.xdut.xmsxp.nsg13_lv_nmos[vds] @n.xdut.xmsxp.nsg13_lv_nmos[vdss]
save @n.xdut.xmsxn.nsg13_lv_nmos[vds] @n.xdut.xmsxn.nsg13_lv_nmos[vdss]
save @n.xdut.xmcp.nsg13_lv_nmos[vds] @n.xdut.xmcp.nsg13_lv_nmos[vdss]
save @n.xdut.xmcn.nsg13_lv_nmos[vds] @n.xdut.xmcn.nsg13_lv_nmos[vdss]
save @n.xdut.xml1p.nsg13_lv_pmos[vds] @n.xdut.xml1p.nsg13_lv_pmos[vdss]
save @n.xdut.xml1n.nsg13_lv_pmos[vds] @n.xdut.xml1n.nsg13_lv_pmos[vdss]
save @n.xdut.xm2p.nsg13_hv_nmos[vds] @n.xdut.xm2p.nsg13_hv_nmos[vdss]
save @n.xdut.xm2n.nsg13_hv_nmos[vds] @n.xdut.xm2n.nsg13_hv_nmos[vdss]
save @n.xdut.xml2p.nsg13_lv_pmos[vds] @n.xdut.xml2p.nsg13_lv_pmos[vdss]
save @n.xdut.xml2n.nsg13_lv_pmos[vds] @n.xdut.xml2n.nsg13_lv_pmos[vdss]
tran 2n 135u
linearize

let vod = v(outp) - v(outn)
let vid = v(sn) - v(sp)

* wells: largest forward bias of a load source (VDD) against its well
let fwd1 = v(vdd) - v(xdut.well1)
let fwd2 = v(vdd) - v(xdut.well2)
let well_forward_v = vecmax(fwd1)
if vecmax(fwd2) > well_forward_v
  let well_forward_v = vecmax(fwd2)
end
echo "well_forward_v = $&well_forward_v"

* stage levels and replica drains over the last clock before the ramps
let i1 = floor(34.125u / 2n + 0.5)
let i2 = floor(35.125u / 2n + 0.5)
let o1cm = (v(xdut.o1p) + v(xdut.o1n)) / 2
let o2cm = (v(outp) + v(outn)) / 2
let foldcm = (v(xdut.fp) + v(xdut.fn)) / 2
let e1 = o1cm - v(xdut.lvl1)
let e2 = o2cm - v(vcm)
let stage1_level_v = mean(o1cm[i1,i2])
let stage2_level_v = mean(o2cm[i1,i2])
let stage1_error_mv = mean(e1[i1,i2]) * 1000
let stage2_error_mv = mean(e2[i1,i2]) * 1000
let fold_level_v = mean(foldcm[i1,i2])
let replica_twin_mv = (mean(v(xdut.twin)[i1,i2]) - fold_level_v) * 1000
let replica_load_mv = (mean(v(xdut.pbd)[i1,i2]) - fold_level_v) * 1000
let replica_cascode_mv = (mean(v(xdut.fold)[i1,i2]) - fold_level_v) * 1000
echo "stage1_level_v = $&stage1_level_v"
echo "stage2_level_v = $&stage2_level_v"
echo "fold_level_v = $&fold_level_v"
echo "stage1_error_mv = $&stage1_error_mv"
echo "stage2_error_mv = $&stage2_error_mv"
echo "replica_twin_mv = $&replica_twin_mv"
echo "replica_load_mv = $&replica_load_mv"
echo "replica_cascode_mv = $&replica_cascode_mv"
let supply_ua = mean(vota#branch[i1,i2]) * 1e6
echo "supply_ua = $&supply_ua"

* readings at the end of phase 2 of each clock of the falling ramp, from about +0.40 V to -0.40 V
let read_count = 80
let read_first = 57
let swing = 0.24
.include benches/gain_read.inc

* headroom, vds - vdsat, of every main device of both stages at exactly +-0.24 V
let hr_minp = abs(@n.xdut.xminp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xminp.nsg13_lv_pmos[vdss])
let hr_minn = abs(@n.xdut.xminn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xminn.nsg13_lv_pmos[vdss])
let hr_msfp = @n.xdut.xmsfp.nsg13_lv_nmos[vds] - @n.xdut.xmsfp.nsg13_lv_nmos[vdss]
let hr_msfn = @n.xdut.xmsfn.nsg13_lv_nmos[vds] - @n.xdut.xmsfn.nsg13_lv_nmos[vdss]
let hr_msxp = @n.xdut.xmsxp.nsg13_lv_nmos[vds] - @n.xdut.xmsxp.nsg13_lv_nmos[vdss]
let hr_msxn = @n.xdut.xmsxn.nsg13_lv_nmos[vds] - @n.xdut.xmsxn.nsg13_lv_nmos[vdss]
let hr_mcp = @n.xdut.xmcp.nsg13_lv_nmos[vds] - @n.xdut.xmcp.nsg13_lv_nmos[vdss]
let hr_mcn = @n.xdut.xmcn.nsg13_lv_nmos[vds] - @n.xdut.xmcn.nsg13_lv_nmos[vdss]
let hr_ml1p = abs(@n.xdut.xml1p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xml1p.nsg13_lv_pmos[vdss])
let hr_ml1n = abs(@n.xdut.xml1n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xml1n.nsg13_lv_pmos[vdss])
let hr_m2p = @n.xdut.xm2p.nsg13_hv_nmos[vds] - @n.xdut.xm2p.nsg13_hv_nmos[vdss]
let hr_m2n = @n.xdut.xm2n.nsg13_hv_nmos[vds] - @n.xdut.xm2n.nsg13_hv_nmos[vdss]
let hr_ml2p = abs(@n.xdut.xml2p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xml2p.nsg13_lv_pmos[vdss])
let hr_ml2n = abs(@n.xdut.xml2n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xml2n.nsg13_lv_pmos[vdss])
set margin_devices = ( minp minn msfp msfn msxp msxn mcp mcn ml1p ml1n m2p m2n ml2p ml2n )
.include benches/gain_margins.inc

.endc
.end
