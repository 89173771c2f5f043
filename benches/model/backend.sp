model back end: comparator trip points, request latency and reset time of the handshake
.include benches/periphery.spice
.include benches/bias_backend.spice
.include benches/loopback.spice
.include benches/thresholds.spice

vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vhalf half 0 {vdd/2}
xbias vb_diff vb_cmp vb_refr vdd 0 bias_backend
xthresholds vref von voff 0 threshold_lines

* STIMULUS
* vdiff comes through 100 kOhm onto its wiring load. Slow ramps of 20 mV/ms cross each
* threshold for the trip points, then steps of twice VthetaR with 1 us edges time the requests.
.param von_dc = {vrefdc - vthr}
.param voff_dc = {vrefdc + vthr}
vdrive drive 0 pwl(0 {vrefdc} 0.1m {vrefdc} 0.11m {von_dc + 10m} 1.11m {von_dc - 10m} 1.15m {vrefdc}
+ 1.2m {vrefdc} 1.21m {voff_dc - 10m} 2.21m {voff_dc + 10m} 2.25m {vrefdc}
+ 2.4m {vrefdc} 2.401m {vrefdc - 2*vthr} 2.45m {vrefdc - 2*vthr} 2.451m {vrefdc}
+ 2.6m {vrefdc} 2.601m {vrefdc + 2*vthr} 2.65m {vrefdc + 2*vthr} 2.651m {vrefdc} 2.7m {vrefdc})
rdrive drive vdiff 100k
cw_vdiff vdiff 0 20f
xcmp_on von vdiff on vb_cmp vdd 0 comparator
xcmp_off vdiff voff off vb_cmp vdd 0 comparator

* HANDSHAKE
* The loop-back acknowledges each request at once. hold_n keeps the stage in reset through the slow
* ramps, which leaves the comparators free and saves the run hundreds of requests.
vhold hold_n 0 pwl(0 0 2.3m 0 2.3001m {vdd})
xloopback req_on_n req_off_n hold_n ack vdd 0 loopback_ack
xhandshake on off ack rst req_on_n req_off_n vb_refr vdd 0 handshake
xswitch vref rst vref 0 sg13_hv_nmos w=0.3u l=0.45u $ gate load of the reset switch
cw_rst rst 0 2f

* REQUEST LINES
xpullup_master vb_pullup vdd 0 pmaster ib=0.5u w=0.5u l=4u
xpullup_on req_on_n vb_pullup vdd req_pullup
xpullup_off req_off_n vb_pullup vdd req_pullup
xreceiver_on req_on_n rx_on vddd 0 req_receiver
xreceiver_off req_off_n rx_off vddd 0 req_receiver

.save v(vdiff) v(von) v(voff) v(on) v(off) v(rst) v(req_on_n) v(req_off_n) v(half)

.control
tran 0.2u 2.7m
meas tran half_level find v(half) at=1u
meas tran von_level find v(von) at=1u
meas tran voff_level find v(voff) at=1u
meas tran on_trip find v(vdiff) when v(on)=half_level rise=1 from=0.11m to=1.11m
meas tran off_trip find v(vdiff) when v(off)=half_level rise=1 from=1.21m to=2.21m
meas tran on_latency trig v(vdiff) val=von_level fall=1 td=2.39m targ v(req_on_n) val=half_level fall=1 td=2.39m
meas tran off_latency trig v(vdiff) val=voff_level rise=1 td=2.59m targ v(req_off_n) val=half_level fall=1 td=2.59m
meas tran on_reset trig v(req_on_n) val=half_level fall=1 td=2.39m targ v(rst) val=half_level fall=1 td=2.39m
meas tran off_reset trig v(req_off_n) val=half_level fall=1 td=2.59m targ v(rst) val=half_level fall=1 td=2.59m
let on_offset_mv = 1000 * (on_trip - von_level)
let off_offset_mv = 1000 * (off_trip - voff_level)
let on_latency_us = 1e6 * on_latency
let off_latency_us = 1e6 * off_latency
let on_reset_us = 1e6 * on_reset
let off_reset_us = 1e6 * off_reset
echo "on_offset_mv = $&on_offset_mv"
echo "off_offset_mv = $&off_offset_mv"
echo "on_latency_us = $&on_latency_us"
echo "off_latency_us = $&off_latency_us"
echo "on_reset_us = $&on_reset_us"
echo "off_reset_us = $&off_reset_us"
.endc
.end
