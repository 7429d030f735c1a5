comparator_trip: loris_comparator trip point by bisection over short runs

.param tclk = 976.5625n
.param tstart = 1u
.param tstop = {tstart + 3*tclk}
.csparam tclk = {tclk}
.csparam tstart = {tstart}
.csparam tstop = {tstop}
.csparam vlogic = {vdd}
.csparam vcommon = {vcm}

* as in benches/comparator.sp, no series resistor in the supply and a high-ohmic shunt on every node
.option rshunt=1e12

* comparator first, so that it draws its mismatch ahead of everything else
xcmp vdd vss inp inn clkc q qb loris_comparator

* supply, and the evaluate clock as loris_clkgen gives it on CLKC, high in phase 1
vsupply vdd 0 pwl(0 0 200n {vdd})
vground vss 0 0
vclk clk_src 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_src clkc 100
cclkc clkc vss 8f

* integrator 2 output, held for the whole run at the level under test
vinp inp_src 0 dc {vcm}
vinn inn_src 0 dc {vcm}
rinp inp_src inp 10k
rinn inn_src inn 10k
cinp inp vss 0.4p
cinn inn vss 0.4p

* bit register input and wiring
cq q vss 10f
cqb qb vss 10f

.control
set num_threads=1
save q

* Each run holds one differential input for three decisions and keeps the last. The ends of the
* range must decide low and high, then ten halvings leave 78 uV. Every tran opens a new plot, so
* the search state is kept in string variables.
set lo = -0.04
set hi = 0.04
set trial = 0
repeat 12
  let n = $trial
  let vtest = ($lo + $hi) / 2
  if n = 0
    let vtest = $lo
  end
  if n = 1
    let vtest = $hi
  end
  set vtest = "$&vtest"
  let vp = vcommon + $vtest / 2
  let vn = vcommon - $vtest / 2
  alter vinp dc = vp
  alter vinn dc = vn

  * A run can stop with "timestep too small" in the supply ramp (once in 12 at ss_cold). The same
  * trial is then run again from time zero with a smaller maximum step, and only a trial that stops
  * at every step fails the deck.
  set ended = 0
  foreach tmax 1n 0.7n 0.45n
    if $ended = 0
      tran 0.1n $&tstop 0 $tmax
      let nend = length(time)
      if time[nend - 1] > tstop - 1n
        set ended = 1
      else
        let tend = time[nend - 1]
        echo "retry: trial $trial stopped at $&tend s with a $tmax maximum step"
      end
    end
  end
  if $ended = 0
    echo "comparator_trip: trial $trial stopped at every maximum step"
    quit 1
  end
  let tread = tstart + 2.75 * tclk
  let near = (time gt tread - 20n) and (time lt tread + 20n)
  let qread = mean(near * v(q)) / mean(near)
  let bit = 0
  if qread > vlogic / 2
    let bit = 1
  end
  let n = $trial
  let vtest_mv = $vtest * 1000
  echo "trial $trial $&vtest_mv $&bit"
  if n = 0
    if bit = 1
      echo "comparator_trip: decides high at the low end of the range"
      quit 1
    end
  end
  if n = 1
    if bit = 0
      echo "comparator_trip: decides low at the high end of the range"
      quit 1
    end
  end
  if n > 1
    if bit = 1
      set hi = "$vtest"
    else
      set lo = "$vtest"
    end
  end
  let n = n + 1
  set trial = "$&n"
end
let trip_mv = ($lo + $hi) / 2 * 1000
let resolution_mv = ($hi - $lo) * 1000
echo "trip_mv = $&trip_mv"
echo "trip_resolution_mv = $&resolution_mv"
.endc
.end
