budget_noise_spectrum: input-referred noise density from the photodiode to vdiff at 200 pA
.include benches/noise_chain.spice

.control
* OPERATING POINT
op
let offset = 1000 * (v(vdiff) - v(vref))
echo "vdiff_offset_mv = $&offset"

* MIDBAND GAIN
ac dec 20 1m 10meg
let gain = mag(v(vdiff))
meas ac midband_gain find gain at=100
set midband = "$&midband_gain"

* SPECTRUM
* Referred through the midband gain, as the noise row is, so the density squared integrates to its
* rms figure. Every fourth point of 20 per decade is printed, five per decade from 1 Hz.
noise v(vdiff) vlogi dec 20 1 1meg
setplot noise1
let density = onoise_spectrum / $midband
let count = length(density)
let index = 0
let point = 0
while index lt count
  let hertz = frequency[index]
  let value = density[index]
  echo "frequency_$&point = $&hertz"
  echo "density_$&point = $&value"
  let index = index + 4
  let point = point + 1
end
setplot noise2
let noise_rms = onoise_total / $midband
echo "noise_rms = $&noise_rms"
.endc
.end
