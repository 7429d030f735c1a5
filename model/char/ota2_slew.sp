* ota2_slew: loris_ota2 output slope in the integrator 2 network after steps of +-0.2 V
.param tclk=976.5625n
.param tup = {10n + 11.75*tclk}
.param tdown = {10n + 12.75*tclk}
.param tzero = {10n + 13.75*tclk}
.csparam tclk = {tclk}

* OTA first, for the same mismatch draws as the other OTA2 decks
vota vdd vdda 0
xdut vdda 0 sn sp outp outn vcm ibn p1 p1b rst rstb loris_ota2

* supplies, bias and references
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
xbias vdd 0 ibn1 ibn ready loris_bias
rb1 ibn1 0 150k

* non-overlapping phases through 100 ohm, 1 ns edges
vp1 p1s 0 pulse(0 {vdd} 10n 1n 1n 468n {tclk})
rp1 p1s p1 100
vp1b p1bs 0 pulse({vdd} 0 10n 1n 1n 468n {tclk})
rp1b p1bs p1b 100
vp2 p2s 0 pulse(0 {vdd} 498n 1n 1n 468n {tclk})
rp2 p2s p2 100
vrst rsts 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
rrst rsts rst 100
vrstb rstbs 0 pwl(0 0 4u 0 4.001u {vdd})
rrstb rstbs rstb 100

* differential input through 1 kohm: +0.4 V sampled in clock 12 and -0.4 V in clock 13, so the
* output steps by c2 times 0.4 V up in phase 2 of clock 12 and back down in clock 13. Integrator 2
* takes its largest steps, c2 y1 plus b2 VREF, of about this size.
vinp inps 0 pwl(0 {vcm} {tup} {vcm} {tup+1n} {vcm+0.2} {tdown} {vcm+0.2} {tdown+1n} {vcm-0.2}
+ {tzero} {vcm-0.2} {tzero+1n} {vcm})
vinn inns 0 pwl(0 {vcm} {tup} {vcm} {tup+1n} {vcm-0.2} {tdown} {vcm-0.2} {tdown+1n} {vcm+0.2}
+ {tzero} {vcm+0.2} {tzero+1n} {vcm})
rinp inps inp 1k
rinn inns inn 1k

* integrator 2 network as in benches/ota2_gain.sp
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

* comparator and output wiring as load
xcmp vdd 0 outp outn p1 q qb loris_comparator
cwyp outp 0 8f
cwyn outn 0 8f

.control
set num_threads=1
save outp outn
tran 1n 14u 0 1n
let nend = length(time)
if time[nend - 1] < 14u - 1n
  echo "ota2_slew: transient ended early"
  quit 1
end
let ydiff = v(outp) - v(outn)

* the output through phase 2 of clocks 12 and 13; time rises monotonically, so counting the
* points before a time gives its index
foreach clock 12 13
  let from = 498n + $clock * tclk
  let k = floor(nend * (1 - mean(time ge from)) + 0.5)
  let klast = floor(nend * mean(time le from + 470n) + 0.5) - 1
  while k le klast
    let t = time[k]
    let y = ydiff[k]
    echo "slew_point_$clock $&t $&y"
    let k = k + 1
  end
end
.endc
.end
