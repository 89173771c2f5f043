vph against photocurrent, 20 pA to 60 nA
.include benches/periphery.spice
.include benches/photodiode.spice
.include benches/bias_frontend.spice

vdd vdd 0 {vdd}
xbias vg_pr vb_pr vb_sf vref1 vref2 vdd 0 bias_frontend
xdut pd vph vg_pr vb_pr vdd 0 photoreceptor
xpd pd logi 0 photodiode iph=2n
vlogi logi 0 dc 0
bthermal ut 0 v = 1.380649e-23 * (temper + 273.15) / 1.602177e-19

* LOG SWEEP
* logi is ln(iph/2n). The sweep runs a little past both ends of the range so that the derivative
* at 20 pA and 60 nA is not taken at an end point.
.control
save vph ut logi
dc vlogi -5.3 3.7 0.025
let slope = deriv(v(vph)) / v(ut)
let inside = (v(logi) ge -4.6052) * (v(logi) le 2.3026)
let deviation = 100 * abs(slope - 1) * inside
let slope_error = vecmax(deviation)
meas dc slope_60n find slope at=3.4012
echo "slope_error_pct = $&slope_error"
.endc
.end
