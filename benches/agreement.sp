agreement: threshold slope against VthetaR, compared with 1/(A_T UT) from the gain measured in the same run
.include benches/channel.spice
.include benches/thresholds.spice

.param iph=2n
.param vddd=1.2
.param step=0.05
.param low=0.8
.param high=1.2

vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vhalf half 0 {vdd/2}
vref_source vref_drive 0 {vrefdc}
rref vref_drive vref 10k
* The threshold setting changes during the reset at 4.0 ms, from low*VthetaR to high*VthetaR.
von_source von_drive 0 pwl(0 {vrefdc - low*vthr} 4.005m {vrefdc - low*vthr} 4.006m {vrefdc - high*vthr})
ron von_drive von 10k
voff_source voff_drive 0 pwl(0 {vrefdc + low*vthr} 4.005m {vrefdc + low*vthr} 4.006m {vrefdc + high*vthr})
roff voff_drive voff 10k
vsetting setting_step 0 {(high - low)*vthr}
vstep step_level 0 {step}

* STIMULUS
* Gain steps first, then an ON and an OFF ramp at each threshold setting, each from a reset.
vstim logi 0 pwl(0 0 0.3m 0 0.31m {step} 0.8m {step} 0.81m 0 1.4m 0 2.6m 0.6 2.8m 0.6 4.0m 0
+ 4.2m 0 5.4m 0.6 5.6m 0.6 6.8m 0 7.0m 0)
vack ack_drive 0 pwl(0 {vddd} 50u {vddd} 50.1u 0 1.3m 0 1.3001m {vddd} 1.31m {vddd} 1.3101m 0
+ 2.6m 0 2.6001m {vddd} 2.62m {vddd} 2.6201m 0 4.0m 0 4.0001m {vddd} 4.02m {vddd} 4.0201m 0
+ 5.4m 0 5.4001m {vddd} 5.42m {vddd} 5.4201m 0)
rack ack_drive ack_logic 1k
xchannel logi ack_logic rx_on rx_off vref von voff vddd vdd 0 channel iph={iph} iph_mean={iph}

.save v(logi) v(half) v(setting_step) v(step_level) v(xchannel.xpixel.vdiff) v(xchannel.req_on_n) v(xchannel.req_off_n)

* A request may stay pending for half a millisecond before the bench's ack, with vdiff far below von.
* ngspice's default charge tolerance of 10 fC is as large as the charge on a capacitor unit, so the
* truncation-error control did not see the pixel's nodes, and a few samples stopped with 'timestep too
* small' at a reset edge. 0.1 fC sees them through.
.options chgtol=1e-16
.control
tran 1u 7.0m
meas tran vdiff_0 find v(xchannel.xpixel.vdiff) at=0.29m
meas tran vdiff_1 find v(xchannel.xpixel.vdiff) at=0.79m
meas tran vdiff_2 find v(xchannel.xpixel.vdiff) at=1.29m
meas tran dx find v(step_level) at=1u
meas tran dv find v(setting_step) at=1u
meas tran x_on_low find v(logi) when v(xchannel.req_on_n)=v(half) fall=1 from=1.4m to=2.6m
meas tran x_off_low find v(logi) when v(xchannel.req_off_n)=v(half) fall=1 from=2.8m to=4.0m
meas tran x_on_high find v(logi) when v(xchannel.req_on_n)=v(half) fall=1 from=4.2m to=5.4m
meas tran x_off_high find v(logi) when v(xchannel.req_off_n)=v(half) fall=1 from=5.6m to=6.8m
let swing = abs((vdiff_1 - vdiff_0) + (vdiff_1 - vdiff_2)) / 2
* A_T*UT is the vdiff swing per e-fold, so 1/(A_T*UT) = dx/swing and UT cancels.
let predicted = dx / swing
let slope_on = (x_on_high - x_on_low) / dv
let slope_off = ((0.6 - x_off_high) - (0.6 - x_off_low)) / dv
let slope_ratio_on = slope_on / predicted
let slope_ratio_off = slope_off / predicted
let theta_on_low = x_on_low
let theta_on_high = x_on_high
let theta_off_low = 0.6 - x_off_low
let theta_off_high = 0.6 - x_off_high
echo "theta_on_low = $&theta_on_low"
echo "theta_on_high = $&theta_on_high"
echo "theta_off_low = $&theta_off_low"
echo "theta_off_high = $&theta_off_high"
echo "slope_ratio_on = $&slope_ratio_on"
echo "slope_ratio_off = $&slope_ratio_off"
.endc
.end
