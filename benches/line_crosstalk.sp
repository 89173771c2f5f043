line_crosstalk: a quiet pixel at mid-span of every shared line while its 63 neighbours step by -1.0
.include benches/photodiode.spice
.include benches/periphery.spice
.include benches/thresholds.spice
.include benches/bias_frontend.spice
.include benches/bias_backend.spice
.include benches/bias_adaptation.spice
.include benches/array_straps.spice
.include benches/array_periphery.spice
.include benches/array_sites.spice
.include benches/row_lumped.spice
.include cells/pixel.spice
.include cells/adaptation.spice

* KLU, as in the other row benches. No .noise runs here, which is what KLU breaks.
.options itl1=500 itl2=200 klu

.param iph=2n
.param vddd=1.2
.param t_release=50u
.param t_step=80u
.param t_end=160u

* SUPPLIES AND PERIPHERY
* Every line of the row is fed at both edges from its periphery node (row_lumped.spice), and vss is
* the ground of the bench.
vsupply vdd 0 {vdd}
vground vss 0 0
vlogic vddd 0 {vddd}
vboost_enable boost_enable 0 pwl(0 {vdd} 5u {vdd} 5.1u 0)
vmark_release mark_release 0 {t_release}
vmark_step mark_step 0 {t_step}
vmark_end mark_end 0 {t_end}
xperiphery vg_pr vb_pr vadc1 vadc2 vb_sf vref von voff vb_diff vb_cmp vb_refr vdd vss vddd vb_pullup boost_enable
+ array_periphery iph={iph}

* NEIGHBOURS
* The 63 neighbours are held in reset, so they fire no events (the burst bench covers those), while
* their photoreceptors and preamplifiers follow the step. One is simulated at position 33; the row
* copies each of its pin currents at the other 62 positions.
vneighbours logi_neighbours 0 pwl(0 0 {t_step} 0 {t_step + 0.1u} -1)
xneighbour neighbour_vg_pr neighbour_vb_pr neighbour_vadc1 neighbour_vadc2 neighbour_vb_sf neighbour_vref
+ neighbour_von neighbour_voff neighbour_vb_diff neighbour_vb_cmp neighbour_vb_refr neighbour_vdd neighbour_vss
+ vdd vddd vb_pullup logi_neighbours held_site iph={iph}

* QUIET PIXEL AT POSITION 32
xquiet vg_pr_32 vb_pr_32 vadc1_32 vadc2_32 vb_sf_32 vref_32 von_32 voff_32 vb_diff_32 vb_cmp_32 vb_refr_32
+ vdd_32 vss_32 vdd vddd vb_pullup quiet_site iph={iph} release={t_release}

.save v(mark_release) v(mark_step) v(mark_end) v(xquiet.xpixel.vdiff) v(xquiet.xpixel.vo) v(xquiet.req_on_n) v(xquiet.req_off_n) v(xneighbour.xpixel.vo)
+ v(vdd_32) v(vss_32) v(vadc1_32) v(vadc2_32) v(vref_32) v(von_32) v(voff_32) v(vdd) v(vadc1) v(vadc2)
+ i(vsense_vadc1) i(vsense_vadc2) i(vsense_vdd)

.control
tran 0.1u 160u
meas tran t_release find v(mark_release) at=1u
meas tran t_step find v(mark_step) at=1u
meas tran t_end find v(mark_end) at=1u

* The reference is the quiet pixel's vdiff 2 us before the step, 28 us after its release from reset.
let before = t_step - 2u
meas tran reference find v(xquiet.xpixel.vdiff) at=$&before
meas tran highest max v(xquiet.xpixel.vdiff) from=$&before to=$&t_end
meas tran lowest min v(xquiet.xpixel.vdiff) from=$&before to=$&t_end
let rise = highest - reference
let fall = reference - lowest
let vdiff_move_mv = 1000 * (rise * (rise ge fall) + fall * (rise lt fall))

* REQUESTS
let after_release = t_release + 2u
meas tran half_level find v(vdd) at=1u
let half_level = half_level / 2
meas tran on_low min v(xquiet.req_on_n) from=$&after_release to=$&t_end
meas tran off_low min v(xquiet.req_off_n) from=$&after_release to=$&t_end
let requests = (on_low lt half_level) + (off_low lt half_level)

* THE STEP REACHED THE LINES
* Each neighbour's stage-1 current must have moved, or the quiet pixel saw no crosstalk to measure and
* the figure is voided to a failing value.
let late = t_end - 1u
meas tran adc1_before find i(vsense_vadc1) at=$&before
meas tran adc1_after find i(vsense_vadc1) at=$&late
meas tran adc2_before find i(vsense_vadc2) at=$&before
meas tran adc2_after find i(vsense_vadc2) at=$&late
meas tran vdd_before find i(vsense_vdd) at=$&before
meas tran vdd_after find i(vsense_vdd) at=$&late
let neighbour_adc1_step_na = (adc1_after - adc1_before) * 1e9
let neighbour_adc2_step_na = (adc2_after - adc2_before) * 1e9
let neighbour_vdd_step_na = (vdd_after - vdd_before) * 1e9
if abs(neighbour_adc1_step_na) lt 10
  echo "the neighbours' stage-1 current moved by under 10 nA, so the step never reached the lines"
  let vdiff_move_mv = 1e3
end

* MID-SPAN MOVES
* Line voltages at the quiet pixel's taps, after the step against before it.
foreach line vdd vss vadc1 vadc2 vref von voff
  meas tran line_before find v({$line}_32) at=$&before
  meas tran line_after find v({$line}_32) at=$&late
  let move = (line_after - line_before) * 1e6
  echo "{$line}_move_uv = $&move"
end

echo "vdiff_move_mv = $&vdiff_move_mv"
echo "requests = $&requests"
echo "neighbour_adc1_step_na = $&neighbour_adc1_step_na"
echo "neighbour_adc2_step_na = $&neighbour_adc2_step_na"
echo "neighbour_vdd_step_na = $&neighbour_vdd_step_na"
.endc
.end
