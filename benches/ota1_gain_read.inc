* ota1_gain's readings: the differential output vod and input vid at the end of phase 2 of each
* clock of the falling ramp, the ends of +-0.3 V, and the gain over ten-clock windows between them

* readings at the end of phase 2 of each clock of the falling ramp, from about +0.46 V to -0.58 V
let n = 100
let vo = vector(n)
let vi = vector(n)
let k = 0
while k < n
  let i = floor((10n + (59 + k) * tclk - 5n) / 2n + 0.5)
  let vo[k] = vod[i]
  let vi[k] = vid[i]
  let k = k + 1
end

* ends of the swing: the last reading at or above +0.3 V and the first at or below -0.3 V, and
* the weights that interpolate a reading pair to exactly +-0.3 V
let kpos = 0
let kneg = n - 1
let k = 0
while k < n
  if vo[k] >= 0.3
    let kpos = k
  end
  let k = k + 1
end
let k = n - 1
while k >= 0
  if vo[k] <= -0.3
    let kneg = k
  end
  let k = k - 1
end
if vo[kpos] < 0.3
  echo "error: the ramp does not reach +0.3 V"
  quit 1
end
if vo[kneg] > -0.3
  echo "error: the ramp does not reach -0.3 V"
  quit 1
end
let xpos = (vo[kpos] - 0.3) / (vo[kpos] - vo[kpos + 1])
let xneg = (vo[kneg] + 0.3) / (vo[kneg] - vo[kneg - 1])
let ifirst = floor((10n + (59 + kpos) * tclk - 5n) / 2n + 0.5)
let ifirst2 = floor((10n + (60 + kpos) * tclk - 5n) / 2n + 0.5)
let ilast = floor((10n + (59 + kneg) * tclk - 5n) / 2n + 0.5)
let ilast2 = floor((10n + (58 + kneg) * tclk - 5n) / 2n + 0.5)

* gain over windows of ten clocks between the two ends; the least is the row
let w = 10
let nw = kneg - kpos - w + 1
let g = vector(nw)
let k = 0
while k < nw
  let g[k] = 20 * log10(abs((vo[kpos + k + w] - vo[kpos + k]) / (vi[kpos + k + w] - vi[kpos + k])))
  let k = k + 1
end
let gain_pos_db = g[0]
let gain_neg_db = g[nw - 1]
let gain_min_db = vecmin(g)
let vo_first = vo[kpos]
let vo_last = vo[kneg]
echo "gain read from $&vo_first to $&vo_last V"
echo "gain_min_db = $&gain_min_db"
echo "gain_pos_db = $&gain_pos_db"
echo "gain_neg_db = $&gain_neg_db"
