gain: small log steps after a reset, gain from vph to vdiff
.include benches/channel.spice
.include benches/thresholds.spice

.param iph=2n
.param iph_mean=2n
.param step=0.05
.param vddd=1.2

vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
xthresholds vref von voff 0 threshold_lines

* STIMULUS
* A step of 0.05 e-folds moves vph by about 1.3 mV and vdiff by about 80 mV, well inside the thresholds.
* reltol stays at 1e-4: at 1e-5 the .op of the adaptation loops fails, and a step of 0.1 gives the same gain within 0.2%.
vstim logi 0 pwl(0 0 0.3m 0 0.31m {step} 0.8m {step} 0.81m 0 1.3m 0)
vack ack_drive 0 pwl(0 {vddd} 50u {vddd} 50.1u 0)
rack ack_drive ack_logic 1k
xchannel logi ack_logic rx_on rx_off vref von voff vddd vdd 0 channel iph={iph} iph_mean={iph_mean}
vstep step_level 0 {step}
btemp kelvin 0 v = temper + 273.15

.save v(xchannel.xpixel.vph) v(xchannel.xpixel.vo) v(xchannel.xpixel.vdiff) v(step_level) v(kelvin)
+ v(xchannel.req_on_n) v(xchannel.req_off_n)

.control
tran 1u 1.3m
meas tran vph_0 find v(xchannel.xpixel.vph) at=0.29m
meas tran vph_1 find v(xchannel.xpixel.vph) at=0.79m
meas tran vph_2 find v(xchannel.xpixel.vph) at=1.29m
meas tran vo_0 find v(xchannel.xpixel.vo) at=0.29m
meas tran vo_1 find v(xchannel.xpixel.vo) at=0.79m
meas tran vo_2 find v(xchannel.xpixel.vo) at=1.29m
meas tran vdiff_0 find v(xchannel.xpixel.vdiff) at=0.29m
meas tran vdiff_1 find v(xchannel.xpixel.vdiff) at=0.79m
meas tran vdiff_2 find v(xchannel.xpixel.vdiff) at=1.29m
meas tran req_on_min min v(xchannel.req_on_n) from=0.1m to=1.3m
meas tran req_off_min min v(xchannel.req_off_n) from=0.1m to=1.3m
meas tran dx find v(step_level) at=1u
meas tran kelvin find v(kelvin) at=1u
* Up and down steps, averaged, so a linear drift of the floating node cancels.
let dvph = ((vph_1 - vph_0) + (vph_1 - vph_2)) / 2
let dvo = ((vo_1 - vo_0) + (vo_1 - vo_2)) / 2
let dvdiff = ((vdiff_1 - vdiff_0) + (vdiff_1 - vdiff_2)) / 2
let thermal = 8.617333e-5 * kelvin
let gain_vv = -dvdiff / dvph
* A transient fallback from a failed .op leaves the adaptation loops moving, and vo drifts by tens of
* mV over the run. The gain is then not this circuit's, so the figure is voided to 0.
let vo_drift_mv = abs(vo_2 - vo_0) * 1000
if vo_drift_mv gt 2
  let gain_vv = 0
end
let preamp_gain = dvo / dvph
let differencing_gain = -dvdiff / dvo
let a_pr = dvph / (thermal * dx)
let total_gain = -dvdiff / (thermal * dx)
* A request during the steps means a threshold was crossed, so the steps were too large for this gain.
let request_seen = 0
if req_on_min lt 1.5
  let request_seen = request_seen + 1
end
if req_off_min lt 1.5
  let request_seen = request_seen + 1
end
echo "gain_vv = $&gain_vv"
echo "preamp_gain = $&preamp_gain"
echo "differencing_gain = $&differencing_gain"
echo "a_pr = $&a_pr"
echo "total_gain = $&total_gain"
let dvph_mv = dvph * 1000
echo "dvph_mv = $&dvph_mv"
echo "vo_drift_mv = $&vo_drift_mv"
echo "request_seen = $&request_seen"
.endc
.end
