model noise: output noise at vdiff and its gain from the log photocurrent, at one photocurrent
.include benches/noise_chain.spice

* At 20 pA and 0 C the anchored switch conducts about as little as a gmin of 1e-15 S, and .op fell back
* to a transient op that left vo 0.7 V off. Stepping gmin down to 1e-18 S finds the operating point.
.options gmin=1e-18

.control
op
let offset = 1000 * (v(vdiff) - v(vref))
let vo_error = 1000 * (v(vo) - v(vref2))
echo "vdiff_offset_mv = $&offset"
echo "vo_error_mv = $&vo_error"

ac dec 20 1 1meg
let gain = mag(v(vdiff))
meas ac midband_gain find gain at=100
echo "midband_gain = $&midband_gain"
set midband = "$&midband_gain"
wrdata gain.txt v(vdiff)

noise v(vdiff) vlogi dec 20 1 1meg
let total_rms = onoise_total / $midband
echo "noise_rms_spice = $&total_rms"
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
