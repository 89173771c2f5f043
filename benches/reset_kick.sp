reset_kick: one acknowledged reset at 20 pA, then 2 ms of constant light
.include benches/channel.spice
.include benches/thresholds.spice

.param iph=20p
.param vddd=1.2

vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vhalf half 0 {vdd/2}
vcontrast contrast_per_volt 0 {0.20/vthr}
xthresholds vref von voff 0 threshold_lines

* STIMULUS
* Constant light. The power-up reset ends at 50 us, and the reset under test is the ack pulse at 0.3 ms.
vstim logi 0 0
vack ack_drive 0 pwl(0 {vddd} 50u {vddd} 50.1u 0 0.3m 0 0.3001m {vddd} 0.31m {vddd} 0.3101m 0)
rack ack_drive ack_logic 1k
xchannel logi ack_logic rx_on rx_off vref von voff vddd vdd 0 channel iph={iph} iph_mean={iph}

.save v(half) v(contrast_per_volt) v(xchannel.xpixel.vdiff) v(xchannel.xpixel.rst) v(xchannel.req_on_n) v(xchannel.req_off_n)

.control
tran 0.2u 2.4m

* The reference is vdiff 2 us after the reset under test is released, when the differencing amplifier
* has settled but a kick on pd, which decays over tens of us at 20 pA, has not.
meas tran half_level find v(half) at=1u
meas tran scale find v(contrast_per_volt) at=1u
meas tran released when v(xchannel.xpixel.rst)=half_level fall=1 from=0.3m
let reference_time = released + 2u
meas tran reference find v(xchannel.xpixel.vdiff) at=$&reference_time
meas tran highest max v(xchannel.xpixel.vdiff) from=$&reference_time to=2.4m
meas tran lowest min v(xchannel.xpixel.vdiff) from=$&reference_time to=2.4m
let rise = highest - reference
let fall = reference - lowest
let excursion = rise * (rise ge fall) + fall * (rise lt fall)
let kick_contrast = excursion * scale
let release_us = (released - 0.3m) * 1e6
echo "release_us = $&release_us"
echo "kick_contrast = $&kick_contrast"

* REQUESTS AFTER THE RESET
meas tran on_low min v(xchannel.req_on_n) from=$&reference_time to=2.4m
meas tran off_low min v(xchannel.req_off_n) from=$&reference_time to=2.4m
let kick_requests = (on_low lt half_level) + (off_low lt half_level)
echo "kick_requests = $&kick_requests"
.endc
.end
