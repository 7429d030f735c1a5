* ota1_gain_known: ota1_gain's readings on an amplifier of known gain, 60.0 dB

* The integrator network of ota1_gain with ideal switches and capacitors, and in place of
* loris_ota1 a differential amplifier of gain 1000 whose outputs sit about VCM. The shared
* readings must give 60.0 dB within 0.1 dB at both ends of the swing.
.param vdd = 1.2
.param vcm = 0.35
.option reltol=1e-5 vntol=1e-9

vcm vcm 0 {vcm}
vp1 p1 0 pulse(0 {vdd} 10n 1n 1n 468n 976.5625n)
vp2 p2 0 pulse(0 {vdd} 498n 1n 1n 468n 976.5625n)
vrst rst 0 pwl(0 {vdd} 8u {vdd} 8.001u 0)

vinp inps 0 pwl(0 {vcm} 35.625u {vcm} 35.626u {vcm+0.052} 57.109375u {vcm+0.052} 57.110375u {vcm-0.026})
vinn inns 0 pwl(0 {vcm} 35.625u {vcm} 35.626u {vcm-0.052} 57.109375u {vcm-0.052} 57.110375u {vcm+0.026})
rinp inps inp 1k
rinn inns inn 1k

.model sw sw(vt=0.6 vh=0.1 ron=200 roff=1e12)
csp bp tp 1p
csn bn tn 1p
sb1p bp inp p1 0 sw
sb1n bn inn p1 0 sw
sb2p bp vcm p2 0 sw
sb2n bn vcm p2 0 sw
ss1p tp vcm p1 0 sw
ss1n tn vcm p1 0 sw
ss2p tp sp p2 0 sw
ss2n tn sn p2 0 sw
cip sp outp 5p
cin sn outn 5p
srp sp vcm rst 0 sw
srn sn vcm rst 0 sw
srop outp vcm rst 0 sw
sron outn vcm rst 0 sw

* amplifier of gain 1000, inputs crossed as the bench connects loris_ota1
eoutp outp vcm sn sp 500
eoutn outn vcm sp sn 500
rop outp 0 1g
ron outn 0 1g

.control
set num_threads=1
let tclk = 976.5625n
save outp outn sp sn
tran 2n 157u
linearize
let vod = v(outp) - v(outn)
let vid = v(sn) - v(sp)
let read_count = 100
let read_first = 59
let swing = 0.3
.include benches/gain_read.inc
let known_gain_error_db = abs(gain_min_db - 60)
if abs(gain_pos_db - 60) > known_gain_error_db
  let known_gain_error_db = abs(gain_pos_db - 60)
end
if abs(gain_neg_db - 60) > known_gain_error_db
  let known_gain_error_db = abs(gain_neg_db - 60)
end
echo "known_gain_error_db = $&known_gain_error_db"
if known_gain_error_db < 0.1
  echo "ota1_gain_known: pass"
else
  echo "ota1_gain_known: fail"
end
.endc
.end
