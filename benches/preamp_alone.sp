preamp alone: gain from vph to vo at the adapted operating point
.include benches/periphery.spice
.include benches/bias_frontend.spice

vdd vdd 0 {vdd}
xbias vg_pr vb_pr vb_sf vref1 vref2 vdd 0 bias_frontend
xdut vph vo1 vo vadc1 vadc2 vb_sf vdd 0 preamp

* INPUT
* vb_pr is the replica's vph, so it stands for the photoreceptor output near the mean photocurrent.
evph vph_dc 0 vb_pr 0 1
vstim vph vph_dc dc 0 ac 1

* ADAPTATION
* Stand-ins for the adaptation buffers: each servo holds its stage's output on the bias master's
* level at DC, and the large L and C open the loop and ground the vadc line at 10 Hz.
eadc1 servo1 0 value = {vdd - 1.2 + 100 * (v(vref1) - v(vo1))}
ladc1 servo1 vadc1 1e9
cadc1 vadc1 0 1
eadc2 servo2 0 value = {0.9 + 100 * (v(vref2) - v(vo))}
ladc2 servo2 vadc2 1e9
cadc2 vadc2 0 1

* NEXT STAGE
* vo drives the eight C1 units of the differencing stage, 160 fF, and its wire.
cc1 vo 0 160f
cwire vo 0 3f

.control
op
let vo1_error = 1000 * (v(vo1) - v(vref1))
let vo_error = 1000 * (v(vo) - v(vref2))
let vadc1_v = v(vadc1)
let vadc2_v = v(vadc2)
echo "vo1_error_mv = $&vo1_error"
echo "vo_error_mv = $&vo_error"
echo "vadc1_v = $&vadc1_v"
echo "vadc2_v = $&vadc2_v"
ac lin 1 10 10
let preamp_gain = mag(v(vo) / v(vph))
echo "preamp_gain = $&preamp_gain"
.endc
.end
