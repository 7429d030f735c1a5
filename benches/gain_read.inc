* Gain readings of a clocked integrator staircase, for ota1_gain, ota2_gain and their known-gain
* cases. The including deck sets tclk, the vectors vod (differential output) and vid (summing-node
* input), and three values:
*   read_count  readings, one at the end of phase 2 of each clock of the falling ramp
*   read_first  the clock of the first reading
*   swing       the output ends, +-swing, between which the gain is read
* It gives the gain over ten-clock windows between the ends (gain_min_db, gain_pos_db,
* gain_neg_db), and for readings of other vectors at exactly +-swing, the time indices ipos, ipos2,
* ineg and ineg2 with the interpolation weights xpos and xneg.

let vo = vector(read_count)
let vi = vector(read_count)
let k = 0
while k < read_count
  let i = floor((10n + (read_first + k) * tclk - 5n) / 2n + 0.5)
  let vo[k] = vod[i]
  let vi[k] = vid[i]
  let k = k + 1
end

* ends of the swing: the last reading at or above +swing and the first at or below -swing
let kpos = -1
let kneg = -1
let k = 0
while k < read_count
  if vo[k] ge swing
    let kpos = k
  end
  let k = k + 1
end
let k = read_count - 1
while k ge 0
  if vo[k] le -swing
    let kneg = k
  end
  let k = k - 1
end
if kpos lt 0
  echo "error: the ramp does not reach +$&swing V"
  quit 1
end
if kneg lt 1
  echo "error: the ramp does not reach -$&swing V"
  quit 1
end
if kneg - kpos lt 12
  echo "error: too few readings between +$&swing V and -$&swing V"
  quit 1
end
let xpos = (vo[kpos] - swing) / (vo[kpos] - vo[kpos + 1])
let xneg = (vo[kneg] + swing) / (vo[kneg] - vo[kneg - 1])
let ipos = floor((10n + (read_first + kpos) * tclk - 5n) / 2n + 0.5)
let ipos2 = floor((10n + (read_first + 1 + kpos) * tclk - 5n) / 2n + 0.5)
let ineg = floor((10n + (read_first + kneg) * tclk - 5n) / 2n + 0.5)
let ineg2 = floor((10n + (read_first - 1 + kneg) * tclk - 5n) / 2n + 0.5)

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
