latency: +0.5 log step at 1 nA and at 10 nA to the ON request at vdd/2
.include benches/channel.spice
.include benches/thresholds.spice

.param iph=1n
.param vddd=1.2

vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vhalf half 0 {vdd/2}
xthresholds vref von voff 0 threshold_lines

* STIMULUS
* The step has a 100 ns edge. The pixel and its adaptation cell see the same photocurrent.
vstim logi 0 pwl(0 0 0.3m 0 0.3001m 0.5 0.4m 0.5)
vack ack_drive 0 pwl(0 {vddd} 50u {vddd} 50.1u 0)
rack ack_drive ack_logic 1k
xchannel logi ack_logic rx_on rx_off vref von voff vddd vdd 0 channel iph={iph} iph_mean={iph}

.save v(logi) v(half) v(xchannel.req_on_n) v(xchannel.req_off_n)

.control
* The second run keeps this sample's mismatch, since alterparam and reset do not redraw it.
tran 0.1u 0.4m
meas tran half_level find v(half) at=1u
meas tran early_on min v(xchannel.req_on_n) from=60u to=0.3m
meas tran latency_1n trig v(logi) val=0.25 rise=1 targ v(xchannel.req_on_n) val=$&half_level fall=1
* Each tran starts a new plot, so the first run's results are kept in variables.
set half_volts = $&half_level
set first_latency = $&latency_1n
set first_early = $&early_on
alterparam iph=10n
reset
tran 0.1u 0.4m
meas tran early_on_bright min v(xchannel.req_on_n) from=60u to=0.3m
meas tran latency_10n trig v(logi) val=0.25 rise=1 targ v(xchannel.req_on_n) val=$half_volts fall=1
let latency_1n_us = $first_latency * 1e6
let latency_10n_us = latency_10n * 1e6
* A request before the step is an idle event, and the figure would time it instead of the step.
if $first_early lt $half_volts
  let latency_1n_us = 1e3
end
if early_on_bright lt $half_volts
  let latency_10n_us = 1e3
end
echo "latency_1n_us = $&latency_1n_us"
echo "latency_10n_us = $&latency_10n_us"
.endc
.end
