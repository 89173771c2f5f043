budget_reset: differencing amplifier offset in reset and the vdiff step when the reset switch opens, at 2 nA
.include benches/channel.spice
.include benches/thresholds.spice

.param iph=2n
.param vddd=1.2

vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vhalf half 0 {vdd/2}
xthresholds vref von voff 0 threshold_lines

* STIMULUS
* Constant light. The power-up reset ends at 50 us and the reset under test is the ack pulse at 0.3 ms,
* released through the handshake's own refractory ramp, so rst falls with the pixel's own edge.
vstim logi 0 0
vack ack_drive 0 pwl(0 {vddd} 50u {vddd} 50.1u 0 0.3m 0 0.3001m {vddd} 0.31m {vddd} 0.3101m 0)
rack ack_drive ack_logic 1k
xchannel logi ack_logic rx_on rx_off vref von voff vddd vdd 0 channel iph={iph} iph_mean={iph}

.save v(half) v(vref) v(xchannel.xpixel.vdiff) v(xchannel.xpixel.rst) v(xchannel.req_on_n) v(xchannel.req_off_n)

.control
tran 0.1u 0.36m

* IN RESET
* vdiff has settled within 5 us of the ack edge, and rst stays high until about 0.314 ms.
meas tran half_level find v(half) at=1u
meas tran reset_level find v(xchannel.xpixel.vdiff) at=0.309m
meas tran vref_level find v(vref) at=0.309m
let amp_offset_mv = (reset_level - vref_level) * 1e3

* AFTER RELEASE
* rst takes about 6 us from vdd/2 to the last 0.1 V, and vdiff follows its tail by a few us more,
* so the level after release is read 20 us after rst is low.
meas tran released when v(xchannel.xpixel.rst)=half_level fall=1 from=0.3m
meas tran rst_low when v(xchannel.xpixel.rst)=0.1 fall=1 from=0.3m
let settled_time = rst_low + 20u
meas tran after_level find v(xchannel.xpixel.vdiff) at=$&settled_time
let injection_mv = (after_level - reset_level) * 1e3

* A request after the reset would have reset vdiff again, so both figures are voided.
meas tran on_low min v(xchannel.req_on_n) from=0.3m to=0.36m
meas tran off_low min v(xchannel.req_off_n) from=0.3m to=0.36m
if on_low lt half_level
  let amp_offset_mv = 1e3
  let injection_mv = 1e3
end
if off_low lt half_level
  let amp_offset_mv = 1e3
  let injection_mv = 1e3
end
let release_us = (released - 0.3m) * 1e6
echo "release_us = $&release_us"
echo "amp_offset_mv = $&amp_offset_mv"
echo "injection_mv = $&injection_mv"
.endc
.end
