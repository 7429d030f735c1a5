* Gain windows and the end-of-phase-2 readings of every clock, read after a gain bench's staircase
* (benches/gain_read.inc has run, and inps and inns are saved)

let k = 0
while k < nw
  let vmid = (vo[kpos + k] + vo[kpos + k + w]) / 2
  let gk = g[k]
  echo "gain_window $&vmid $&gk"
  let k = k + 1
end

* clocks of zero input and the first ramp, for the offset
let c = 10
while c < 60
  let i = floor((10n + c * tclk - 5n) / 2n + 0.5)
  let vout = vod[i]
  let vin = v(inps)[i] - v(inns)[i]
  echo "clock_reading $&c $&vout $&vin"
  let c = c + 1
end
