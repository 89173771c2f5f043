model threshold: log contrast at the first ON request of a slow ramp from a reset, through the transistors
.include benches/channel.spice
.include benches/thresholds.spice

.param iph=2n
.param iph_mean=2n

vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vhalf half 0 {vdd/2}
xthresholds vref von voff 0 threshold_lines

* STIMULUS
* The ON half of the threshold bench: 0.5 e-folds per ms from 0.2 ms, after the reset that ends at 50 us.
* The run stops at 1.0 ms, past the first ON request near 0.62 ms.
vstim logi 0 pwl(0 0 0.2m 0 1.4m 0.6)
vack ack_drive 0 pwl(0 {vddd} 50u {vddd} 50.1u 0)
rack ack_drive ack_logic 1k
xchannel logi ack_logic rx_on rx_off vref von voff vddd vdd 0 channel iph={iph} iph_mean={iph_mean}

.save v(logi) v(half) v(xchannel.req_on_n) v(xchannel.req_off_n)

.control
tran 1u 1.0m
meas tran half_level find v(half) at=1u
meas tran x_on find v(logi) when v(xchannel.req_on_n)=half_level fall=1 from=0.2m to=1.0m
meas tran t_on when v(xchannel.req_on_n)=half_level fall=1 from=0.2m to=1.0m
meas tran req_off_min min v(xchannel.req_off_n) from=0.1m to=1.0m
meas tran req_on_early min v(xchannel.req_on_n) from=0.1m to=0.2m
echo "theta_on = $&x_on"
echo "t_on = $&t_on"
echo "req_off_min_v = $&req_off_min"
echo "req_on_early_v = $&req_on_early"
.endc
.end
