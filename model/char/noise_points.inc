* Input-referred noise spectrum of the phase-2 network and the OTA input capacitance, read after a
* noise bench's own analyses. The including deck has vnin in series with the OTA's INP pin (node
* sni) and sqrnoise set, and its bench fixture still closed.

* spectrum for the white and 1/f fit
noise v(outp, outn) vnin dec 5 10 1meg 1
setplot previous
let k = 0
while k < length(frequency)
  let f = real(frequency[k])
  let s = inoise_spectrum[k]
  echo "noise_point $&f $&s"
  let k = k + 1
end

* Only the OTA's INP gate hangs on sni, so the current through vnin over the voltage at sni gives
* the input capacitance of one side. The fold node's small swing adds a little Miller charge.
ac dec 1 10k 10k
let cin = abs(imag(i(vnin))) / (2 * pi * real(frequency) * mag(v(sni)))
echo "input_capacitance_f = $&cin"
