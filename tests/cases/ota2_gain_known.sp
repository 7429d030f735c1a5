* ota2_gain_known: ota2_gain's readings on an amplifier of known gain at each end of the swing

* The integrator 2 network of ota2_gain with ideal switches and capacitors, and in place of
* loris_ota2 a differential amplifier whose gain is gpos for a positive output and gneg for a
* negative one. Run 1 has 60 dB at the positive end and 70 dB at the negative end, run 2 the
* reverse. Each run must read the least gain as 60.0 dB and each end's gain within 0.1 dB.
.param vdd = 1.2
.param vcm = 0.35
.param gpos = 1000
.param gneg = 3162.28
.option reltol=1e-5 vntol=1e-9

vcm vcm 0 {vcm}
vp1 p1 0 pulse(0 {vdd} 10n 1n 1n 468n 976.5625n)
vp2 p2 0 pulse(0 {vdd} 498n 1n 1n 468n 976.5625n)
vrst rst 0 pwl(0 {vdd} 8u {vdd} 8.001u 0)

vinp inps 0 pwl(0 {vcm} 35.625u {vcm} 35.626u {vcm+0.02} 55.15625u {vcm+0.02} 55.15725u {vcm-0.01})
vinn inns 0 pwl(0 {vcm} 35.625u {vcm} 35.626u {vcm-0.02} 55.15625u {vcm-0.02} 55.15725u {vcm+0.01})
rinp inps inp 1k
rinn inns inn 1k

.model sw sw(vt=0.6 vh=0.1 ron=200 roff=1e12)
csp bp tp 0.25p
csn bn tn 0.25p
cdp tp vcm 0.1p
cdn tn vcm 0.1p
sb1p bp inp p1 0 sw
sb1n bn inn p1 0 sw
sb2p bp vcm p2 0 sw
sb2n bn vcm p2 0 sw
ss1p tp vcm p1 0 sw
ss1n tn vcm p1 0 sw
ss2p tp sp p2 0 sw
ss2n tn sn p2 0 sw
cip sp outp 0.5p
cin sn outn 0.5p
srp sp vcm rst 0 sw
srn sn vcm rst 0 sw
srop outp vcm rst 0 sw
sron outn vcm rst 0 sw

* amplifier, inputs crossed as the bench connects loris_ota2
boutp outp vcm v = 0.5 * v(sn, sp) * (v(sn, sp) > 0 ? {gpos} : {gneg})
boutn outn vcm v = -0.5 * v(sn, sp) * (v(sn, sp) > 0 ? {gpos} : {gneg})
rop outp 0 1g
ron outn 0 1g

.control
set num_threads=1
let tclk = 976.5625n
let failures = 0
let run = 1
while run le 2
  if run = 2
    alterparam gpos = 3162.28
    alterparam gneg = 1000
    reset
  end
  save outp outn sp sn
  tran 2n 135u
  linearize
  let vod = v(outp) - v(outn)
  let vid = v(sn) - v(sp)
  let read_count = 80
  let read_first = 57
  let swing = 0.24
  .include benches/gain_read.inc
  let want_pos = 60
  let want_neg = 70
  if run = 2
    let want_pos = 70
    let want_neg = 60
  end
  let error_min = abs(gain_min_db - 60)
  let error_pos = abs(gain_pos_db - want_pos)
  let error_neg = abs(gain_neg_db - want_neg)
  echo "run $&run: gain_min_db $&gain_min_db, gain_pos_db $&gain_pos_db, gain_neg_db $&gain_neg_db"
  if error_min ge 0.1
    let failures = failures + 1
  end
  if error_pos ge 0.1
    let failures = failures + 1
  end
  if error_neg ge 0.1
    let failures = failures + 1
  end
  let run = run + 1
end
if failures = 0
  echo "ota2_gain_known: pass"
else
  echo "ota2_gain_known: fail"
end
.endc
.end
