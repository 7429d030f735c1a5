* ota2_gain's readings: vod and vid at the end of phase 2 of each clock of the falling ramp, the
* ends of +-0.24 V, and the gain over ten-clock windows between them

* readings from about +0.40 V to -0.40 V
let n = 80
let vo = vector(n)
let vi = vector(n)
let k = 0
while k < n
  let i = floor((10n + (57 + k) * tclk - 5n) / 2n + 0.5)
  let vo[k] = vod[i]
  let vi[k] = vid[i]
  let k = k + 1
end

* ends of the swing: the last reading at or above +0.24 V and the first at or below -0.24 V, and
* the weights that interpolate a reading pair to exactly +-0.24 V
let kpos = -1
let kneg = -1
let k = 0
while k < n
  if vo[k] ge 0.24
    let kpos = k
  end
  let k = k + 1
end
let k = n - 1
while k ge 0
  if vo[k] le -0.24
    let kneg = k
  end
  let k = k - 1
end
if kpos lt 0
  echo "error: the ramp does not reach +0.24 V"
  quit 1
end
if kneg lt 1
  echo "error: the ramp does not reach -0.24 V"
  quit 1
end
if kneg - kpos lt 12
  echo "error: too few readings between +0.24 V and -0.24 V"
  quit 1
end
let xpos = (vo[kpos] - 0.24) / (vo[kpos] - vo[kpos + 1])
let xneg = (vo[kneg] + 0.24) / (vo[kneg] - vo[kneg - 1])
let ipos = floor((10n + (57 + kpos) * tclk - 5n) / 2n + 0.5)
let ipos2 = floor((10n + (58 + kpos) * tclk - 5n) / 2n + 0.5)
let ineg = floor((10n + (57 + kneg) * tclk - 5n) / 2n + 0.5)
let ineg2 = floor((10n + (56 + kneg) * tclk - 5n) / 2n + 0.5)

* gain over windows of ten clocks between the two ends; the least is the figure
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
