model gain: small log steps after a reset at 2 nA, giving A_T and the reset offset at vdiff
.include benches/channel.spice
.include benches/thresholds.spice

.param iph=2n
.param iph_mean=2n
.param step=0.05

vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
xthresholds vref von voff 0 threshold_lines

* STIMULUS
* The steps and the reset follow the gain bench of the channel.
vstim logi 0 pwl(0 0 0.3m 0 0.31m {step} 0.8m {step} 0.81m 0 1.3m 0)
vack ack_drive 0 pwl(0 {vddd} 50u {vddd} 50.1u 0)
rack ack_drive ack_logic 1k
xchannel logi ack_logic rx_on rx_off vref von voff vddd vdd 0 channel iph={iph} iph_mean={iph_mean}
vstep step_level 0 {step}
btemp kelvin 0 v = temper + 273.15

.save v(xchannel.xpixel.vph) v(xchannel.xpixel.vo) v(xchannel.xpixel.vdiff) v(step_level) v(kelvin)
+ v(vref) v(von) v(voff) v(xchannel.req_on_n) v(xchannel.req_off_n)

.control
tran 1u 1.3m
meas tran vph_0 find v(xchannel.xpixel.vph) at=0.29m
meas tran vph_1 find v(xchannel.xpixel.vph) at=0.79m
meas tran vph_2 find v(xchannel.xpixel.vph) at=1.29m
meas tran vo_0 find v(xchannel.xpixel.vo) at=0.29m
meas tran vo_2 find v(xchannel.xpixel.vo) at=1.29m
meas tran vdiff_0 find v(xchannel.xpixel.vdiff) at=0.29m
meas tran vdiff_1 find v(xchannel.xpixel.vdiff) at=0.79m
meas tran vdiff_2 find v(xchannel.xpixel.vdiff) at=1.29m
meas tran vref_level find v(vref) at=0.29m
meas tran von_level find v(von) at=0.29m
meas tran voff_level find v(voff) at=0.29m
meas tran req_on_min min v(xchannel.req_on_n) from=0.1m to=1.3m
meas tran req_off_min min v(xchannel.req_off_n) from=0.1m to=1.3m
meas tran dx find v(step_level) at=1u
meas tran kelvin find v(kelvin) at=1u

* Up and down steps, averaged, so a linear drift of the floating node cancels.
let dvph = ((vph_1 - vph_0) + (vph_1 - vph_2)) / 2
let dvdiff = ((vdiff_1 - vdiff_0) + (vdiff_1 - vdiff_2)) / 2
let thermal = 8.617333e-5 * kelvin
let a_t = -dvdiff / (thermal * dx)
let a_pr = dvph / (thermal * dx)
let gain_vv = -dvdiff / dvph
let reset_offset_mv = 1000 * (vdiff_0 - vref_level)
let vo_drift_mv = 1000 * abs(vo_2 - vo_0)
echo "a_t = $&a_t"
echo "a_pr = $&a_pr"
echo "gain_vv = $&gain_vv"
echo "reset_offset_mv = $&reset_offset_mv"
echo "vref_v = $&vref_level"
echo "von_v = $&von_level"
echo "voff_v = $&voff_level"
echo "vo_drift_mv = $&vo_drift_mv"
echo "req_on_min_v = $&req_on_min"
echo "req_off_min_v = $&req_off_min"
.endc
.end
