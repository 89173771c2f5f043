supply: idle current of the pixel at 20 nA with no stimulus, with its share of the adaptation cell
.include benches/channel.spice
.include benches/thresholds.spice
.include benches/array_load.spice

* The second cell's pA loops with the array on their lines need more Newton steps, or .op falls back
* to a transient op.
.options itl1=500

.param iph=20n
.param vddd=1.2
.param pixels=4096

vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
xthresholds vref von voff 0 threshold_lines
vstim logi 0 0
vack ack_drive 0 pwl(0 {vddd} 50u {vddd} 50.1u 0)
rack ack_drive ack_logic 1k
xchannel logi ack_logic rx_on rx_off vref von voff vddd vdd 0 channel iph={iph} iph_mean={iph}

* ARRAY CELL
* The channel's own cell drives one pixel, so the cell's current is taken from a second cell that
* drives the whole array (lumped) at the same light. Its supply less what it sources into vadc1 for
* the pixels' stage 1 is its own current, which every pixel pays a share of.
vmean_array mean_array 0 0
xmean_photodiode_array pdm_array mean_array 0 photodiode iph={iph}
xbias_frontend_array vg_pr_array vb_pr_array vb_sf_array vref1_array vref2_array vdd 0 bias_frontend
xbias_adaptation_array vb_fb_array vdd 0 bias_adaptation
* Boosted through .op and the first 20 us like the channel's own cell, so its .op converges by construction.
venable_array enable_array 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)
xboost_array boost_array enable_array vdd 0 boost_driver
vcell_supply vdd vdd_cell 0
vcell_adc1 vadc1_cell vadc1_array 0
xcell pdm_array vg_pr_array vb_pr_array vb_sf_array vref1_array vref2_array vb_fb_array boost_array
+ vadc1_cell vadc2_array vdd_cell 0 adaptation pixels={pixels}
xarray vg_pr_array vb_pr_array vb_sf_array vadc1_array vadc2_array vdd 0 array_load copies={pixels} iph={iph}
vpixels_mark pixels_mark 0 {pixels}

.save i(v.xchannel.vpixel_supply) i(v.xchannel.vpixel_adc1) i(v.xchannel.vpixel_adc2) i(vcell_supply) i(vcell_adc1)
+ v(pixels_mark)

.control
tran 1u 0.6m
* Stage 1 draws its current from vadc1, so the pixel's share of that line counts as its supply.
meas tran pixel_vdd avg i(v.xchannel.vpixel_supply) from=0.4m to=0.6m
meas tran line_adc1 avg i(v.xchannel.vpixel_adc1) from=0.4m to=0.6m
meas tran line_adc2 avg i(v.xchannel.vpixel_adc2) from=0.4m to=0.6m
meas tran cell_vdd avg i(vcell_supply) from=0.4m to=0.6m
meas tran cell_adc1 avg i(vcell_adc1) from=0.4m to=0.6m
let pixel_ua = (pixel_vdd + line_adc1) * 1e6
let cell_ua = (cell_vdd - cell_adc1) * 1e6
let count = v(pixels_mark)[0]
let cell_share_ua = cell_ua / count
let idd_ua = pixel_ua + cell_share_ua
let vdd_pin_ua = pixel_vdd * 1e6
let adc1_line_ua = line_adc1 * 1e6
let adc2_line_ua = -line_adc2 * 1e6
echo "idd_ua = $&idd_ua"
echo "pixel_ua = $&pixel_ua"
echo "cell_ua = $&cell_ua"
echo "cell_share_ua = $&cell_share_ua"
echo "vdd_pin_ua = $&vdd_pin_ua"
echo "adc1_line_ua = $&adc1_line_ua"
echo "adc2_line_ua = $&adc2_line_ua"
.endc
.end
