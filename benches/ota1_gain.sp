* ota1_gain: loris_ota1 gain over the output swing, clocked integrator staircase

* A gain reading spans ten clocks, 104 mV of output and about 100 uV at the summing nodes at 60 dB.
* At reltol 1e-5 the node tolerance is near 4 uV, well under that step; 1e-6 moved the gain by 0.1 dB.
.option reltol=1e-5 vntol=1e-9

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
vrst rsts 0 pwl(0 {vdd} 8u {vdd} 8.001u 0)
rrst rsts rst 100
vrstb rstbs 0 pwl(0 0 8u 0 8.001u {vdd})
rrstb rstbs rstb 100

* differential input through 1 kohm: 0 for 32 clocks after the reset, then 104 mV for 22 clocks
* (output to about +0.46 V), then -52 mV for 100 clocks (output to about -0.58 V), 10.4 mV of
* output a clock. The wide ends leave room for the ramp's drift from a mismatched OTA's offset.
vinp inps 0 pwl(0 {vcm} 35.625u {vcm} 35.626u {vcm+0.052} 57.109375u {vcm+0.052} 57.110375u {vcm-0.026})
vinn inns 0 pwl(0 {vcm} 35.625u {vcm} 35.626u {vcm-0.052} 57.109375u {vcm-0.052} 57.110375u {vcm+0.026})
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
* Every Cs1 plate switch is off at time zero, so only leakage would place the plates and the
* first operating point fails. The plates start at VCM instead.
.ic v(bp)={vcm} v(bn)={vcm} v(tp)={vcm} v(tn)={vcm}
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


* bias copies for the headroom readings
* One finger of each main device, biased by sources at the real device's terminal voltages, gives
* its vdsat by a name that the schematic and the extracted OTA share (the extraction numbers every
* finger). The copies carry no mismatch (mm_ok=0), so a sample's own threshold shift of that finger
* is not in its reading; the node voltages are the real ones.
bcp_msfp_d cp_msfp_d 0 v=v(xdut.fp)
bcp_msfp_g cp_msfp_g 0 v=v(xdut.twin)
xcp_msfp cp_msfp_d cp_msfp_g 0 0 sg13_lv_nmos w=3u l=4u ng=1 mm_ok=0
bcp_msfn_d cp_msfn_d 0 v=v(xdut.fn)
bcp_msfn_g cp_msfn_g 0 v=v(xdut.twin)
xcp_msfn cp_msfn_d cp_msfn_g 0 0 sg13_lv_nmos w=3u l=4u ng=1 mm_ok=0
bcp_msxp_d cp_msxp_d 0 v=v(xdut.fp)
bcp_msxp_g cp_msxp_g 0 v=v(xdut.fixed)
xcp_msxp cp_msxp_d cp_msxp_g 0 0 sg13_lv_nmos w=9u l=12u ng=1 mm_ok=0
bcp_msxn_d cp_msxn_d 0 v=v(xdut.fn)
bcp_msxn_g cp_msxn_g 0 v=v(xdut.fixed)
xcp_msxn cp_msxn_d cp_msxn_g 0 0 sg13_lv_nmos w=9u l=12u ng=1 mm_ok=0
bcp_mcp_d cp_mcp_d 0 v=v(xdut.o1p)
bcp_mcp_g cp_mcp_g 0 v=v(xdut.vcn)
bcp_mcp_s cp_mcp_s 0 v=v(xdut.fp)
xcp_mcp cp_mcp_d cp_mcp_g cp_mcp_s 0 sg13_lv_nmos w=7.5u l=2.5u ng=1 mm_ok=0
bcp_mcn_d cp_mcn_d 0 v=v(xdut.o1n)
bcp_mcn_g cp_mcn_g 0 v=v(xdut.vcn)
bcp_mcn_s cp_mcn_s 0 v=v(xdut.fn)
xcp_mcn cp_mcn_d cp_mcn_g cp_mcn_s 0 sg13_lv_nmos w=7.5u l=2.5u ng=1 mm_ok=0
bcp_m2p_d cp_m2p_d 0 v=v(outp)
bcp_m2p_g cp_m2p_g 0 v=v(xdut.o1p)
xcp_m2p cp_m2p_d cp_m2p_g 0 0 sg13_hv_nmos w=12u l=1u ng=1 mm_ok=0
bcp_m2n_d cp_m2n_d 0 v=v(outn)
bcp_m2n_g cp_m2n_g 0 v=v(xdut.o1n)
xcp_m2n cp_m2n_d cp_m2n_g 0 0 sg13_hv_nmos w=12u l=1u ng=1 mm_ok=0
bcp_minp_d cp_minp_d 0 v=v(xdut.fp)
bcp_minp_g cp_minp_g 0 v=v(sn)
xcp_minp cp_minp_d cp_minp_g vdd vdd sg13_lv_pmos w=1.625u l=9u ng=1 mm_ok=0
bcp_minn_d cp_minn_d 0 v=v(xdut.fn)
bcp_minn_g cp_minn_g 0 v=v(sp)
xcp_minn cp_minn_d cp_minn_g vdd vdd sg13_lv_pmos w=1.625u l=9u ng=1 mm_ok=0
bcp_ml1p_d cp_ml1p_d 0 v=v(xdut.o1p)
bcp_ml1p_g cp_ml1p_g 0 v=v(xdut.pb1)
bcp_ml1p_b cp_ml1p_b 0 v=v(xdut.well1)
xcp_ml1p cp_ml1p_d cp_ml1p_g vdd cp_ml1p_b sg13_lv_pmos w=9.375u l=12u ng=1 mm_ok=0
bcp_ml1n_d cp_ml1n_d 0 v=v(xdut.o1n)
bcp_ml1n_g cp_ml1n_g 0 v=v(xdut.pb1)
bcp_ml1n_b cp_ml1n_b 0 v=v(xdut.well1)
xcp_ml1n cp_ml1n_d cp_ml1n_g vdd cp_ml1n_b sg13_lv_pmos w=9.375u l=12u ng=1 mm_ok=0
bcp_ml2p_d cp_ml2p_d 0 v=v(outp)
bcp_ml2p_g cp_ml2p_g 0 v=v(xdut.pd2)
bcp_ml2p_b cp_ml2p_b 0 v=v(xdut.well2)
xcp_ml2p cp_ml2p_d cp_ml2p_g vdd cp_ml2p_b sg13_lv_pmos w=3.24u l=1.5u ng=1 mm_ok=0
bcp_ml2n_d cp_ml2n_d 0 v=v(outn)
bcp_ml2n_g cp_ml2n_g 0 v=v(xdut.pd2)
bcp_ml2n_b cp_ml2n_b 0 v=v(xdut.well2)
xcp_ml2n cp_ml2n_d cp_ml2n_g vdd cp_ml2n_b sg13_lv_pmos w=3.24u l=1.5u ng=1 mm_ok=0

.control
set num_threads=1
let tclk = 976.5625n
save vdd vcm outp outn sp sn xdut.o1p xdut.o1n xdut.lvl1 xdut.well1 xdut.well2 xdut.fp xdut.fn xdut.twin xdut.pbd xdut.fold
save @n.xcp_msfp.nsg13_lv_nmos[vds] @n.xcp_msfp.nsg13_lv_nmos[vdss]
save @n.xcp_msfn.nsg13_lv_nmos[vds] @n.xcp_msfn.nsg13_lv_nmos[vdss]
save @n.xcp_msxp.nsg13_lv_nmos[vds] @n.xcp_msxp.nsg13_lv_nmos[vdss]
save @n.xcp_msxn.nsg13_lv_nmos[vds] @n.xcp_msxn.nsg13_lv_nmos[vdss]
save @n.xcp_mcp.nsg13_lv_nmos[vds] @n.xcp_mcp.nsg13_lv_nmos[vdss]
save @n.xcp_mcn.nsg13_lv_nmos[vds] @n.xcp_mcn.nsg13_lv_nmos[vdss]
save @n.xcp_m2p.nsg13_hv_nmos[vds] @n.xcp_m2p.nsg13_hv_nmos[vdss]
save @n.xcp_m2n.nsg13_hv_nmos[vds] @n.xcp_m2n.nsg13_hv_nmos[vdss]
save @n.xcp_minp.nsg13_lv_pmos[vds] @n.xcp_minp.nsg13_lv_pmos[vdss]
save @n.xcp_minn.nsg13_lv_pmos[vds] @n.xcp_minn.nsg13_lv_pmos[vdss]
save @n.xcp_ml1p.nsg13_lv_pmos[vds] @n.xcp_ml1p.nsg13_lv_pmos[vdss]
save @n.xcp_ml1n.nsg13_lv_pmos[vds] @n.xcp_ml1n.nsg13_lv_pmos[vdss]
save @n.xcp_ml2p.nsg13_lv_pmos[vds] @n.xcp_ml2p.nsg13_lv_pmos[vdss]
save @n.xcp_ml2n.nsg13_lv_pmos[vds] @n.xcp_ml2n.nsg13_lv_pmos[vdss]
tran 2n 157u
linearize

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

* readings at the end of phase 2 of each clock of the falling ramp, from about +0.46 V to -0.58 V
let read_count = 100
let read_first = 59
let swing = 0.3
.include benches/gain_read.inc

* headroom, vds - vdsat, of every main device of both stages at exactly +-0.3 V
let hr_msfp = @n.xcp_msfp.nsg13_lv_nmos[vds] - @n.xcp_msfp.nsg13_lv_nmos[vdss]
let hr_msfn = @n.xcp_msfn.nsg13_lv_nmos[vds] - @n.xcp_msfn.nsg13_lv_nmos[vdss]
let hr_msxp = @n.xcp_msxp.nsg13_lv_nmos[vds] - @n.xcp_msxp.nsg13_lv_nmos[vdss]
let hr_msxn = @n.xcp_msxn.nsg13_lv_nmos[vds] - @n.xcp_msxn.nsg13_lv_nmos[vdss]
let hr_mcp = @n.xcp_mcp.nsg13_lv_nmos[vds] - @n.xcp_mcp.nsg13_lv_nmos[vdss]
let hr_mcn = @n.xcp_mcn.nsg13_lv_nmos[vds] - @n.xcp_mcn.nsg13_lv_nmos[vdss]
let hr_m2p = @n.xcp_m2p.nsg13_hv_nmos[vds] - @n.xcp_m2p.nsg13_hv_nmos[vdss]
let hr_m2n = @n.xcp_m2n.nsg13_hv_nmos[vds] - @n.xcp_m2n.nsg13_hv_nmos[vdss]
let hr_minp = abs(@n.xcp_minp.nsg13_lv_pmos[vds]) - abs(@n.xcp_minp.nsg13_lv_pmos[vdss])
let hr_minn = abs(@n.xcp_minn.nsg13_lv_pmos[vds]) - abs(@n.xcp_minn.nsg13_lv_pmos[vdss])
let hr_ml1p = abs(@n.xcp_ml1p.nsg13_lv_pmos[vds]) - abs(@n.xcp_ml1p.nsg13_lv_pmos[vdss])
let hr_ml1n = abs(@n.xcp_ml1n.nsg13_lv_pmos[vds]) - abs(@n.xcp_ml1n.nsg13_lv_pmos[vdss])
let hr_ml2p = abs(@n.xcp_ml2p.nsg13_lv_pmos[vds]) - abs(@n.xcp_ml2p.nsg13_lv_pmos[vdss])
let hr_ml2n = abs(@n.xcp_ml2n.nsg13_lv_pmos[vds]) - abs(@n.xcp_ml2n.nsg13_lv_pmos[vdss])
set margin_devices = ( msfp msfn msxp msxn mcp mcn m2p m2n minp minn ml1p ml1n ml2p ml2n )
.include benches/gain_margins.inc

.endc
.end
