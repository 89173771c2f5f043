budget_latency: +0.5 log step to the ON request at vdd/2, at one photocurrent
.include benches/channel.spice
.include benches/thresholds.spice

.param iph=1n
.param vddd=1.2

vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vhalf half 0 {vdd/2}
xthresholds vref von voff 0 threshold_lines

* STIMULUS
* As the latency bench, with 1 ms after the step for the slow photoreceptor at 20 pA.
vstim logi 0 pwl(0 0 0.3m 0 0.3001m 0.5 1.3m 0.5)
vack ack_drive 0 pwl(0 {vddd} 50u {vddd} 50.1u 0)
rack ack_drive ack_logic 1k
xchannel logi ack_logic rx_on rx_off vref von voff vddd vdd 0 channel iph={iph} iph_mean={iph}

.save v(logi) v(half) v(xchannel.req_on_n)

.control
tran 0.1u 1.3m
meas tran half_level find v(half) at=1u
meas tran early_on min v(xchannel.req_on_n) from=60u to=0.3m
meas tran latency trig v(logi) val=0.25 rise=1 targ v(xchannel.req_on_n) val=$&half_level fall=1
let latency_us = latency * 1e6
* A request before the step is an idle event, and the figure would time it instead of the step.
if early_on lt half_level
  let latency_us = 1e4
end
echo "latency_us = $&latency_us"
.endc
.end
