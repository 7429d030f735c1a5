testref_taps: loris_testref tap voltages with TEST high, from a transient

* ladder first, so that its resistors draw their mismatch ahead of everything else
xref vdd vss vrefp vrefn test taph tapm tapl loris_testref

vsupply vdd 0 {vdd}
vground vss 0 0

* references through their source resistance, TEST from the tester through 1 kohm
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 10
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 10
vtest_src test_src 0 pwl(0 0 100n 0 101n {vdd})
rtest test_src test 1k

* tap wiring and the tap switches' junctions of loris_int1_sc
ctaph taph vss 20f
ctapm tapm vss 20f
ctapl tapl vss 20f

.control
set num_threads=1
save taph tapm tapl
tran 1n 3u 0 1n
let nend = length(time)
if time[nend - 1] < 3u - 1n
  echo "testref_taps: transient ended early"
  quit 1
end

* averages over the last microsecond
let late = time gt 2u
let tap_high_v = mean(late * v(taph)) / mean(late)
let tap_mid_v = mean(late * v(tapm)) / mean(late)
let tap_low_v = mean(late * v(tapl)) / mean(late)
echo "tap_high_v = $&tap_high_v"
echo "tap_mid_v = $&tap_mid_v"
echo "tap_low_v = $&tap_low_v"
.endc
.end
