threshold: log contrast at the first ON and OFF request, each ramp from a reset
.include benches/channel.spice
.include benches/thresholds.spice

.param iph=2n
.param iph_mean=2n
.param vddd=1.2

vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vhalf half 0 {vdd/2}
xthresholds vref von voff 0 threshold_lines

* STIMULUS
* 0.5 e-folds per ms: a few microseconds of latency bias the contrast by under 0.005.
vstim logi 0 pwl(0 0 0.2m 0 1.4m 0.6 1.6m 0.6 2.8m 0 3.0m 0)
vack ack_drive 0 pwl(0 {vddd} 50u {vddd} 50.1u 0 1.4m 0 1.4001m {vddd} 1.42m {vddd} 1.4201m 0)
rack ack_drive ack_logic 1k
xchannel logi ack_logic rx_on rx_off vref von voff vddd vdd 0 channel iph={iph} iph_mean={iph_mean}

.save v(logi) v(half) v(xchannel.req_on_n) v(xchannel.req_off_n)

* A request may stay pending for half a millisecond before the bench's ack, with vdiff far below von.
* ngspice's default charge tolerance of 10 fC is as large as the charge on a capacitor unit, so the
* truncation-error control did not see the pixel's nodes, and a few samples stopped with 'timestep too
* small' at a reset edge. 0.1 fC sees them through.
.options chgtol=1e-16
.control
tran 1u 3.0m
meas tran x_on find v(logi) when v(xchannel.req_on_n)=v(half) fall=1 from=0.2m to=1.4m
meas tran x_off find v(logi) when v(xchannel.req_off_n)=v(half) fall=1 from=1.6m to=3.0m
let theta_on = x_on
let theta_off = 0.6 - x_off
echo "theta_on = $&theta_on"
echo "theta_off = $&theta_off"
.endc
.end
