* loris_bias start-up from a 100 us and a 1 us supply ramp

.param tramp = 100u

* supply ramp through a small source resistance
vsup vsrc 0 pwl(0 0 {tramp} {vdd})
rsup vsrc vdd 10

xbias vdd 0 ibn1 ibn2 ready loris_bias

* each OTA's own bias diode (XMIB of loris_ota1 and loris_ota2) on a zero-volt sense source
vs1 ibn1 d1 0
xl1 d1 d1 0 0 sg13_lv_nmos w=1.7u l=10u ng=1 as=0.578e-12 ad=0.578e-12 ps=4.08e-6 pd=4.08e-6
vs2 ibn2 d2 0
xl2 d2 d2 0 0 sg13_lv_nmos w=0.6u l=10u ng=1 as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6

* READY drives one gate input
xrl readyb ready vdd 0 sg13g2_inv_1

.control
save v(vdd) v(ready) i(vs1) i(vs2) i(vsup)

* Both ramps print start_us, so the start-up row holds each of them. The 100 us ramp runs
* first, then the 1 us ramp with the same 60 us after it.
let ramp = 1
while ramp <= 2
  if ramp eq 1
    let tend = 100e-6
  else
    let tend = 1e-6
  end
  let tspan = tend + 60e-6
  alterparam tramp = $&tend
  reset
  tran 20n $&tspan 0 50n
  let nend = length(time)
  if time[nend - 1] < tspan - 1e-9
    echo "bias_start: transient ended early"
    quit 1
  end

  * The two outputs are three mirror units, as many as each core branch holds.
  let icore = i(vs1) + i(vs2)
  let tail = time ge (tspan - 10e-6)
  let ifinal = mean(icore * tail) / mean(tail)
  let iddfinal = -mean(i(vsup) * tail) / mean(tail)
  let ramp_us = tend * 1e6
  echo "ramp_us = $&ramp_us"

  if ifinal lt 1e-7
    echo "bias_start: core current stays near zero"
    quit 1
  end
  let err = abs(icore - ifinal) / ifinal
  let late = (time ge tend) * (err gt 0.02)
  let tlast = vecmax(late * time)
  let start = (tlast - tend) * (tlast gt tend) * 1e6 + 0
  echo "start_us = $&start"

  * READY rises after the last time it sits below half the supply
  let low = v(ready) lt 0.5 * v(vdd)
  let tlow = vecmax(low * time)
  let lowend = low[length(low) - 1]
  if lowend ne 0
    echo "bias_start: READY still low at the end"
    quit 1
  end
  let ready = (tlow - tend) * 1e6
  let frac = vecmax(icore * (time eq tlow)) / ifinal * 100
  echo "ready_us = $&ready"
  echo "ready_at_pct = $&frac"

  let ibias = ifinal * 1e6
  let idd = iddfinal * 1e6
  echo "ibias_ua = $&ibias"
  echo "idd_ua = $&idd"
  let ramp = ramp + 1
end
.endc
.end
