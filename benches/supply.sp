supply: idle current of the pixel at 20 nA with no stimulus
.include benches/channel.spice
.include benches/thresholds.spice

.param iph=20n
.param vddd=1.2

vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
xthresholds vref von voff 0 threshold_lines
vstim logi 0 0
vack ack_drive 0 pwl(0 {vddd} 50u {vddd} 50.1u 0)
rack ack_drive ack_logic 1k
xchannel logi ack_logic rx_on rx_off vref von voff vddd vdd 0 channel iph={iph} iph_mean={iph}

.save i(v.xchannel.vpixel_supply) i(v.xchannel.vpixel_adc1) i(v.xchannel.vpixel_adc2)

.control
tran 1u 0.6m
* Stage 1 draws its current from vadc1, so the pixel's share of that line counts as its supply.
meas tran pixel_vdd avg i(v.xchannel.vpixel_supply) from=0.4m to=0.6m
meas tran line_adc1 avg i(v.xchannel.vpixel_adc1) from=0.4m to=0.6m
meas tran line_adc2 avg i(v.xchannel.vpixel_adc2) from=0.4m to=0.6m
let idd_ua = (pixel_vdd + line_adc1) * 1e6
let vdd_pin_ua = pixel_vdd * 1e6
let adc1_line_ua = line_adc1 * 1e6
let adc2_line_ua = -line_adc2 * 1e6
echo "idd_ua = $&idd_ua"
echo "vdd_pin_ua = $&vdd_pin_ua"
echo "adc1_line_ua = $&adc1_line_ua"
echo "adc2_line_ua = $&adc2_line_ua"
.endc
.end
