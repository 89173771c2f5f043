event_charge: extra supply charge of one acknowledged ON event at 2 nA, within 50 us of ack
.include benches/channel.spice
.include benches/thresholds.spice

.param iph=2n
.param vddd=1.2

vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vhalf half 0 {vdd/2}
xthresholds vref von voff 0 threshold_lines

* STIMULUS
* A +0.4 log step at 100 us fires one ON request and the ack pulse at 120 us serves it. From 170 us
* the pixel idles at the new light, which gives the idle level, because the stage currents of the
* preamplifier move with the light and the level from before the step would count that as charge.
vstim logi 0 pwl(0 0 100u 0 100.1u 0.4)
vack ack_drive 0 pwl(0 {vddd} 50u {vddd} 50.1u 0 120u 0 120.01u {vddd} 120.5u {vddd} 120.51u 0)
rack ack_drive ack_logic 1k
xchannel logi ack_logic rx_on rx_off vref von voff vddd vdd 0 channel iph={iph} iph_mean={iph}

.save v(half) v(xchannel.ack) v(xchannel.xpixel.rst) v(xchannel.req_on_n) v(xchannel.req_off_n)
.save i(v.xchannel.vpixel_supply) i(v.xchannel.vpixel_adc1)

.control
tran 0.1u 190u
let window_start = 120u
let window_end = 170u
let idle_end = 190u
meas tran half_level find v(half) at=1u

* EVENTS
* Every event of the sequence must have happened, or the figure is void: a failed measure keeps no
* useful value, and a charge taken without the event would pass falsely.
meas tran early_on min v(xchannel.req_on_n) from=60u to=100u
meas tran request_on min v(xchannel.req_on_n) from=100u to=119.9u
meas tran ack_rise when v(xchannel.ack)=half_level rise=1 from=110u
meas tran ack_fall when v(xchannel.ack)=half_level fall=1 from=110u
meas tran rst_fall when v(xchannel.xpixel.rst)=half_level fall=1 from=121u
meas tran released_on max v(xchannel.req_on_n) from=120u to=122u
meas tran again_on min v(xchannel.req_on_n) from=122u to=190u
meas tran any_off min v(xchannel.req_off_n) from=60u to=190u
let refractory_us = (rst_fall - ack_fall) * 1e6
echo "refractory_us = $&refractory_us"
let void = 0
if early_on lt half_level or request_on gt half_level
  echo "no single ON request before the ack"
  let void = 1
end
if ack_rise gt 120.5u or ack_fall gt 121.5u
  echo "the ack pulse did not reach the pixel"
  let void = 1
end
if released_on lt half_level or again_on lt half_level or any_off lt half_level
  echo "the request was not released, or another request followed"
  let void = 1
end
if rst_fall gt window_end - 10u
  echo "the reset had not ended 10 us before the idle level is taken"
  let void = 1
end

* CHARGE
* Stage 1 draws its current from vadc1, so the pixel's share of that line counts as supply. The
* bench's command adds the same measures for the sense source of each branch, before .endc.
meas tran supply_integral integ i(v.xchannel.vpixel_supply) from=$&window_start to=$&window_end
meas tran adc1_integral integ i(v.xchannel.vpixel_adc1) from=$&window_start to=$&window_end
meas tran supply_idle avg i(v.xchannel.vpixel_supply) from=$&window_end to=$&idle_end
meas tran adc1_idle avg i(v.xchannel.vpixel_adc1) from=$&window_end to=$&idle_end
meas tran supply_peak max i(v.xchannel.vpixel_supply) from=$&window_start to=$&window_end
let window = window_end - window_start
let vdd_charge_pc = (supply_integral - supply_idle * window) * 1e12
let adc1_charge_pc = (adc1_integral - adc1_idle * window) * 1e12
let event_charge_pc = vdd_charge_pc + adc1_charge_pc
if void
  let event_charge_pc = 1e3
end
let idle_ua = (supply_idle + adc1_idle) * 1e6
let peak_ua = supply_peak * 1e6
echo "idle_ua = $&idle_ua"
echo "peak_ua = $&peak_ua"
echo "vdd_charge_pc = $&vdd_charge_pc"
echo "adc1_charge_pc = $&adc1_charge_pc"
echo "event_charge_pc = $&event_charge_pc"
.endc
.end
