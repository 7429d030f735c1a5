* Differential loop gain at the OTA outputs by voltage and current injection, and its first 0 dB
* crossing interpolated in log frequency; leaves pm_now, ugf_now and found

* voltage injection
alter vinjp ac = 1
alter vinjn ac = -1
alter iinjp ac = 0
alter iinjn ac = 0
ac dec 40 10k 1g
let vx1 = (v(outp) - v(outn)) / 2
let ix1 = (vinjp#branch - vinjn#branch) / 2
set vplot = $curplot

* current injection
alter vinjp ac = 0
alter vinjn ac = 0
alter iinjp ac = 1
alter iinjn ac = -1
ac dec 40 10k 1g
let vx2 = (v(outp) - v(outn)) / 2
let ix2 = (vinjp#branch - vinjn#branch) / 2

let loop = -1 / (1 - 1 / (2 * ({$vplot}.ix1 * vx2 - {$vplot}.vx1 * ix2) + {$vplot}.vx1 + ix2))
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)

let found = 0
let k = 0
while k < length(loop_db) - 1
  if found = 0
    if loop_db[k] >= 0
      if loop_db[k + 1] < 0
        let x = loop_db[k] / (loop_db[k] - loop_db[k + 1])
        let f0 = ln(real(frequency[k]))
        let f1 = ln(real(frequency[k + 1]))
        let ugf_now = exp(f0 + x * (f1 - f0)) / 1e6
        let pm_now = 180 + loop_ph[k] + x * (loop_ph[k + 1] - loop_ph[k])
        let found = 1
      end
    end
  end
  let k = k + 1
end
