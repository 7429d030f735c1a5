* loris_bias start-up from a 100 us supply ramp

* supply ramp through a small source resistance
vsup vsrc 0 pwl(0 0 100u {vdd})
rsup vsrc vdd 10

xbias vdd 0 ibn1 ibn2 ready loris_bias

* OTA bias diodes, sized as in the OTAs, each on a zero-volt sense source
vs1 ibn1 d1 0
xl1 d1 d1 0 0 sg13_lv_nmos w=1.7u l=10u ng=1 as=5.78e-13 ad=5.78e-13 ps=4.08e-6 pd=4.08e-6
vs2 ibn2 d2 0
xl2 d2 d2 0 0 sg13_lv_nmos w=0.85u l=10u ng=1 as=2.89e-13 ad=2.89e-13 ps=2.38e-6 pd=2.38e-6

* READY drives one gate input
xrl readyb ready vdd 0 sg13g2_inv_1

.control
save v(vdd) v(ready) i(vs1) i(vs2) i(vsup)
tran 20n 160u 0 50n

* The two outputs are three mirror units, as many as each core branch holds.
let icore = i(vs1) + i(vs2)
let tail = time ge 150e-6
let ifinal = mean(icore * tail) / mean(tail)
let iddfinal = -mean(i(vsup) * tail) / mean(tail)
let tend = 100e-6

if ifinal lt 1e-7
  echo "core current stays near zero"
else
  let err = abs(icore - ifinal) / ifinal
  let late = (time ge tend) * (err gt 0.02)
  let tlast = vecmax(late * time)
  let start = (tlast - tend) * (tlast gt tend) * 1e6 + 0
  echo "start_us = $&start"

  * READY rises after the last time it sits below half the supply
  let low = v(ready) lt 0.5 * v(vdd)
  let tlow = vecmax(low * time)
  let lowend = low[length(low) - 1]
  if lowend eq 0
    let ready = (tlow - tend) * 1e6
    let frac = vecmax(icore * (time eq tlow)) / ifinal * 100
    echo "ready_us = $&ready"
    echo "ready_at_pct = $&frac"
  else
    echo "READY still low at the end"
  end

  let ibias = ifinal * 1e6
  let idd = iddfinal * 1e6
  echo "ibias_ua = $&ibias"
  echo "idd_ua = $&idd"
end
.endc
.end
