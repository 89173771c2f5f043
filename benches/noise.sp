noise from the photodiode to vdiff at 200 pA
.include benches/noise_chain.spice

.control
* OPERATING POINT
op
let offset = 1000 * (v(vdiff) - v(vref))
echo "vdiff_offset_mv = $&offset"
set offset_mv = "$&offset"
let vadc1_v = v(vadc1)
let vadc2_v = v(vadc2)
echo "vadc1_v = $&vadc1_v"
echo "vadc2_v = $&vadc2_v"
let vo1_error = 1000 * (v(vo1) - v(vref1))
let vo_error = 1000 * (v(vo) - v(vref2))
echo "vo1_error_mv = $&vo1_error"
echo "vo_error_mv = $&vo_error"
set vo_error_mv = "$&vo_error"

* GAIN AND HIGH-PASS CORNER
ac dec 20 1m 10meg
let gain = mag(v(vdiff))
meas ac midband_gain find gain at=100
let edge = midband_gain / sqrt(2)
meas ac hp_corner_hz when gain=edge rise=1
set midband = "$&midband_gain"

* NOISE
* The summary interval of 1000 points keeps the per-device totals without printing every point.
noise v(vdiff) vlogi dec 20 1 1meg 1000
let noise_rms = onoise_total / $midband
if abs($offset_mv) gt 50
  echo "vdiff is more than 50 mV from vref, so the noise figure is void"
  let noise_rms = 1
end
if abs($vo_error_mv) gt 50
  echo "the adaptation left vo more than 50 mV from vref2, so the noise figure is void"
  let noise_rms = 1
end
echo "noise_rms = $&noise_rms"

* The photodiode is a bench element, so its share keeps its name on an extracted chain. The share of
* every device comes from benches/noise_shares.sp on the schematic.
let noise_photodiode = onoise_total_r.xphotodiode.rshot_thermal / $midband
echo "noise_photodiode = $&noise_photodiode"
.endc
.end
