* Headroom of each named device at exactly +-swing, after benches/gain_read.inc. The including
* deck sets, for each name in the list margin_devices, the vector hr_NAME of vds - vdsat over the
* run. Each margin is read at the two ends by the reading's interpolation weights; the least of
* each end is the figure.
let margin_pos_v = 1
let margin_neg_v = 1
foreach dev $margin_devices
  let m = hr_{$dev}
  let mp = m[ipos] + xpos * (m[ipos2] - m[ipos])
  let mn = m[ineg] + xneg * (m[ineg2] - m[ineg])
  echo "margin x$dev $&mp $&mn"
  if mp < margin_pos_v
    let margin_pos_v = mp
  end
  if mn < margin_neg_v
    let margin_neg_v = mn
  end
end
echo "margin_pos_v = $&margin_pos_v"
echo "margin_neg_v = $&margin_neg_v"
