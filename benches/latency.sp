latency: +0.5 log step at 1 nA and at 10 nA to the ON request at vdd/2
.include benches/channel.spice
.include benches/thresholds.spice

.param vddd=1.2

vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vhalf half 0 {vdd/2}
vref_source vref_drive 0 {vrefdc}
rref vref_drive vref 10k
von_source von_drive 0 {vrefdc - vthr}
ron von_drive von 10k
voff_source voff_drive 0 {vrefdc + vthr}
roff voff_drive voff 10k

* STIMULUS
* One channel at each photocurrent, each with its own adaptation cell, stepped together.
vstim logi 0 pwl(0 0 0.3m 0 0.3001m 0.5 0.6m 0.5)
vack ack_drive 0 pwl(0 {vddd} 50u {vddd} 50.1u 0)
rack ack_drive ack_logic 1k
xdim logi ack_logic rx_on_dim rx_off_dim vref von voff vddd vdd 0 channel iph=1n iph_mean=1n
xbright logi ack_logic rx_on_bright rx_off_bright vref von voff vddd vdd 0 channel iph=10n iph_mean=10n

.save v(logi) v(half) v(xdim.req_on_n) v(xbright.req_on_n)

.control
tran 0.1u 0.6m
meas tran half_level find v(half) at=1u
meas tran latency_1n trig v(logi) val=0.25 rise=1 targ v(xdim.req_on_n) val=$&half_level fall=1
meas tran latency_10n trig v(logi) val=0.25 rise=1 targ v(xbright.req_on_n) val=$&half_level fall=1
let latency_1n_us = latency_1n * 1e6
let latency_10n_us = latency_10n * 1e6
echo "latency_1n_us = $&latency_1n_us"
echo "latency_10n_us = $&latency_10n_us"
.endc
.end
