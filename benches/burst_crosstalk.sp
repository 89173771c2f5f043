burst_crosstalk: 64 pending requests on a row, served by the receiver, with a quiet pixel at mid-span
.include benches/photodiode.spice
.include benches/periphery.spice
.include benches/thresholds.spice
.include benches/bias_frontend.spice
.include benches/bias_backend.spice
.include benches/bias_adaptation.spice
.include benches/array_straps.spice
.include benches/array_periphery.spice
.include benches/array_sites.spice
.include benches/row_burst_lumped.spice
.include cells/pixel.spice
.include cells/adaptation.spice

* Sparse, not KLU as in the other row benches: with the row's delay lines, KLU's .op failed through
* gmin and source stepping at tt, and Sparse converges in the first gmin stepping.
.options itl1=500 itl2=200

.param iph=2n
.param vddd=1.2

* TIMING
* Every pixel leaves reset at t_release and its refractory time holds it for about 6 us more. The
* burst pixels' light steps at t_light and each holds its request until its turn. The receiver serves
* one pixel a cycle, the ON group from t_serve and the OFF group from 32 cycles later, and the run ends
* over 50 us after the last ack, so each event's charge falls inside it.
.param t_release=50u
.param t_light=120u
.param t_serve=130u
.param cycle=0.6u
.param t_serve_off={t_serve + 32 * cycle}
.param ack_time=0.3u
.param t_end=224u

* BURST PIXEL
* A pixel with a request line and pull-ups of its own, whose light steps by contrast at t_light and
* whose ack pulses once at serve. The pull-ups draw from vdd_periphery through vpullup, so their
* current can be checked on the pixel's vss pin.
.subckt burst_site vg_pr vb_pr vadc1 vadc2 vb_sf vref von voff vb_diff vb_cmp vb_refr vdd vss
+ vdd_periphery vddd vb_pullup contrast=0.5 serve=90u iph=2n
vlight logi vss pwl(0 0 {t_light} 0 {t_light + 0.1u} {contrast})
xphotodiode pd logi vss photodiode iph={iph}
xpixel pd vg_pr vb_pr vadc1 vadc2 vb_sf vref von voff vb_diff vb_cmp vb_refr ack req_on_n req_off_n vdd vss pixel
vpullup vdd_periphery pullup_supply 0
xpullup_on req_on_n vb_pullup pullup_supply req_pullup
xpullup_off req_off_n vb_pullup pullup_supply req_pullup
vack ack_drive 0 pwl(0 {vddd} {t_release} {vddd} {t_release + 0.1u} 0 {serve} 0 {serve + 10n} {vddd}
+ {serve + ack_time} {vddd} {serve + ack_time + 10n} 0)
rack ack_drive ack_logic 1k
xack_shifter ack_logic ack vddd vdd_periphery 0 ack_shifter
.ends burst_site

* SUPPLIES AND PERIPHERY
vsupply vdd 0 {vdd}
vground vss 0 0
vlogic vddd 0 {vddd}
vboost_enable boost_enable 0 pwl(0 {vdd} 5u {vdd} 5.1u 0)
vmark_release mark_release 0 {t_release}
vmark_light mark_light 0 {t_light}
vmark_serve mark_serve 0 {t_serve}
vmark_serve_off mark_serve_off 0 {t_serve_off}
vmark_cycle mark_cycle 0 {cycle}
vmark_end mark_end 0 {t_end}
vmark_r_vdd mark_r_vdd 0 {r_vdd}
vmark_r_vss mark_r_vss 0 {r_vss}
vmark_width_vdd mark_width_vdd 0 {width_vdd}
vmark_width_vss mark_width_vss 0 {width_vss}
vmark_sheet mark_sheet 0 {sheet_tm2}
vmark_rail_gain mark_rail_gain 0 {rail_gain}
xperiphery vg_pr vb_pr vadc1 vadc2 vb_sf vref von voff vb_diff vb_cmp vb_refr vdd vss vddd vb_pullup boost_enable
+ array_periphery iph={iph}

* BURST PIXELS
* 65 places, with the quiet pixel at 33. The 32 odd places step by +0.5 (ON) and the 32 even ones by
* -0.5 (OFF), so both request lines are pending and the light steps largely cancel on the lines.
* Each group has a served pixel, first in its group's turn, and a twin that is never served, both at
* the group's place. The twin's currents are returned to its taps. The row copies them at once at the
* group's other 31 places and adds the served pixel's difference from the twin, delayed by each
* place's turn, so every copy steps and holds its request with the others and is served one cycle
* after the one before.
* Serving each group's copies at once is no bound for this row. Tried at tt, 32 reset releases
* together kicked the undecoupled vg_pr line by about 6 mV, which the chain's gain of 64 carried to
* the quiet pixel's vdiff as 147 mV.
xburst_on burst_on_vg_pr burst_on_vb_pr burst_on_vadc1 burst_on_vadc2 burst_on_vb_sf burst_on_vref burst_on_von
+ burst_on_voff burst_on_vb_diff burst_on_vb_cmp burst_on_vb_refr burst_on_vdd burst_on_vss
+ vdd vddd vb_pullup burst_site contrast=0.5 serve={t_serve} iph={iph}
xburst_off burst_off_vg_pr burst_off_vb_pr burst_off_vadc1 burst_off_vadc2 burst_off_vb_sf burst_off_vref
+ burst_off_von burst_off_voff burst_off_vb_diff burst_off_vb_cmp burst_off_vb_refr burst_off_vdd burst_off_vss
+ vdd vddd vb_pullup burst_site contrast=-0.5 serve={t_serve_off} iph={iph}

* TWINS
* Served at 1 s, long after the run.
xtwin_on twin_on_vg_pr twin_on_vb_pr twin_on_vadc1 twin_on_vadc2 twin_on_vb_sf twin_on_vref twin_on_von
+ twin_on_voff twin_on_vb_diff twin_on_vb_cmp twin_on_vb_refr twin_on_vdd twin_on_vss
+ vdd vddd vb_pullup burst_site contrast=0.5 serve=1 iph={iph}
xtwin_off twin_off_vg_pr twin_off_vb_pr twin_off_vadc1 twin_off_vadc2 twin_off_vb_sf twin_off_vref twin_off_von
+ twin_off_voff twin_off_vb_diff twin_off_vb_cmp twin_off_vb_refr twin_off_vdd twin_off_vss
+ vdd vddd vb_pullup burst_site contrast=-0.5 serve=1 iph={iph}

* QUIET PIXEL AT POSITION 33
xquiet vg_pr_33 vb_pr_33 vadc1_33 vadc2_33 vb_sf_33 vref_33 von_33 voff_33 vb_diff_33 vb_cmp_33 vb_refr_33
+ vdd_33 vss_33 vdd vddd vb_pullup quiet_site iph={iph} release={t_release}

.save v(mark_release) v(mark_light) v(mark_serve) v(mark_serve_off) v(mark_cycle) v(mark_end)
+ v(mark_r_vdd) v(mark_r_vss) v(mark_width_vdd) v(mark_width_vss) v(mark_sheet) v(vdd)
+ v(xquiet.xpixel.vdiff) v(xquiet.req_on_n) v(xquiet.req_off_n)
+ v(xburst_on.req_on_n) v(xburst_on.req_off_n) v(xburst_off.req_on_n) v(xburst_off.req_off_n)
+ v(xtwin_on.req_on_n) v(xtwin_off.req_off_n) v(drive_on_vdd) v(drive_off_vdd) v(mark_rail_gain)
+ i(vsense_on_vss) i(vsense_off_vss) i(vsense_on_vdd) i(vsense_off_vdd) i(vsense_on_vadc1) i(vsense_off_vadc1)
+ i(v.xburst_on.vpullup) i(v.xburst_off.vpullup) v(vss_1) v(vss_65) v(vdd_1) v(vdd_65)
+ v(vg_pr_33) v(vb_pr_33) v(vadc1_33) v(vadc2_33) v(vb_sf_33) v(vref_33) v(von_33) v(voff_33) v(vb_diff_33)
+ v(vb_cmp_33) v(vb_refr_33) v(vdd_33) v(vss_33) v(delayed_vdd_65) v(delayed_vdd_64)

.control
tran 0.1u 224u
meas tran t_release find v(mark_release) at=1u
meas tran t_light find v(mark_light) at=1u
meas tran t_serve find v(mark_serve) at=1u
meas tran t_serve_off find v(mark_serve_off) at=1u
meas tran cycle find v(mark_cycle) at=1u
meas tran t_end find v(mark_end) at=1u
meas tran half_level find v(vdd) at=1u
let half_level = half_level / 2

* STRAPS
meas tran r_vdd find v(mark_r_vdd) at=1u
meas tran r_vss find v(mark_r_vss) at=1u
meas tran width_vdd find v(mark_width_vdd) at=1u
meas tran width_vss find v(mark_width_vss) at=1u
meas tran sheet find v(mark_sheet) at=1u
meas tran rail_gain find v(mark_rail_gain) at=1u
let r_vdd_mohm = r_vdd * 1e3
let r_vss_mohm = r_vss * 1e3
echo "strap_width_vdd_um = $&width_vdd"
echo "strap_width_vss_um = $&width_vss"
let sheet_mohm = sheet * 1e3
echo "sheet_topmetal2_mohm_sq = $&sheet_mohm"
echo "r_vdd_mohm_per_pitch = $&r_vdd_mohm"
echo "r_vss_mohm_per_pitch = $&r_vss_mohm"

* QUIET PIXEL
* The reference is its vdiff 1 us before the light steps, over 60 us after its reset ended, when the
* lines have settled from the row's release. The move covers the burst from the light step to the end
* of both groups' events, light_move_mv the part before the first ack and service_move_mv the rest.
let before = t_light - 1u
meas tran reference find v(xquiet.xpixel.vdiff) at=$&before
meas tran highest max v(xquiet.xpixel.vdiff) from=$&before to=$&t_end
meas tran lowest min v(xquiet.xpixel.vdiff) from=$&before to=$&t_end
let rise = highest - reference
let fall = reference - lowest
let vdiff_move_mv = 1000 * (rise * (rise ge fall) + fall * (rise lt fall))
let first_ack = t_serve - 0.1u
meas tran light_highest max v(xquiet.xpixel.vdiff) from=$&before to=$&first_ack
meas tran light_lowest min v(xquiet.xpixel.vdiff) from=$&before to=$&first_ack
let light_rise = light_highest - reference
let light_fall = reference - light_lowest
let light_move_mv = 1000 * (light_rise * (light_rise ge light_fall) + light_fall * (light_rise lt light_fall))
meas tran service_highest max v(xquiet.xpixel.vdiff) from=$&first_ack to=$&t_end
meas tran service_lowest min v(xquiet.xpixel.vdiff) from=$&first_ack to=$&t_end
let service_rise = service_highest - reference
let service_fall = reference - service_lowest
let service_move_mv = 1000 * (service_rise * (service_rise ge service_fall) + service_fall * (service_rise lt service_fall))
let after_release = t_release + 2u
meas tran on_low min v(xquiet.req_on_n) from=$&after_release to=$&t_end
meas tran off_low min v(xquiet.req_off_n) from=$&after_release to=$&t_end
let requests = (on_low lt half_level) + (off_low lt half_level)

* REQUESTS OF THE BURST PIXELS
* Each served pixel must hold its own request, and only that one, from the light step to its ack,
* and none over the last 40 us, and its twin must hold the same request to the end, or the group was
* not pending or not served.
let settled = t_light + 8u
let start = t_serve - 0.1u
let start_off = t_serve_off - 0.1u
let late = t_end - 40u
meas tran on_held max v(xburst_on.req_on_n) from=$&settled to=$&start
meas tran on_wrong min v(xburst_on.req_off_n) from=$&after_release to=$&t_end
meas tran on_again min v(xburst_on.req_on_n) from=$&late to=$&t_end
meas tran off_held max v(xburst_off.req_off_n) from=$&settled to=$&start_off
meas tran off_wrong min v(xburst_off.req_on_n) from=$&after_release to=$&t_end
meas tran off_again min v(xburst_off.req_off_n) from=$&late to=$&t_end
meas tran on_twin max v(xtwin_on.req_on_n) from=$&settled to=$&t_end
meas tran off_twin max v(xtwin_off.req_off_n) from=$&settled to=$&t_end
let on_pending = (on_held lt half_level) and (on_wrong gt half_level) and (on_twin lt half_level)
let off_pending = (off_held lt half_level) and (off_wrong gt half_level) and (off_twin lt half_level)
let pending_groups = on_pending + off_pending
let served_groups = (on_pending and (on_again gt half_level)) + (off_pending and (off_again gt half_level))

* PENDING CURRENT
* The vss pin current of each simulated pixel while its request is pending against the same at the
* end, both at the stepped light, and its pull-ups' current while pending. The copies' share is the
* row's whole vss current, from the drops on the two edge half-pitches, less the simulated pixels'.
let end_level = t_end - 1u
meas tran on_vss_pending find i(vsense_on_vss) at=$&start
meas tran on_vss_served find i(vsense_on_vss) at=$&end_level
meas tran off_vss_pending find i(vsense_off_vss) at=$&start_off
meas tran off_vss_served find i(vsense_off_vss) at=$&end_level
meas tran on_pullup find i(v.xburst_on.vpullup) at=$&start
meas tran off_pullup find i(v.xburst_off.vpullup) at=$&start_off
meas tran west_pending find v(vss_1) at=$&start
meas tran east_pending find v(vss_65) at=$&start
meas tran west_served find v(vss_1) at=$&end_level
meas tran east_served find v(vss_65) at=$&end_level
let on_vss_pending_ua = (on_vss_served - on_vss_pending) * 1e6
let off_vss_pending_ua = (off_vss_served - off_vss_pending) * 1e6
let on_pullup_ua = on_pullup * 1e6
let off_pullup_ua = off_pullup * 1e6
let row_vss_pending_ua = (west_pending + east_pending - west_served - east_served) / (r_vss / 2) * 1e6
let copies_vss_pending_ua = row_vss_pending_ua - on_vss_pending_ua - off_vss_pending_ua
let copies_expected_ua = 31 * (on_vss_pending_ua + off_vss_pending_ua)
echo "on_vss_pending_ua = $&on_vss_pending_ua"
echo "off_vss_pending_ua = $&off_vss_pending_ua"
echo "on_pullup_ua = $&on_pullup_ua"
echo "off_pullup_ua = $&off_pullup_ua"
echo "copies_vss_pending_ua = $&copies_vss_pending_ua"
echo "row_vss_pending_ua = $&row_vss_pending_ua"

* EVENT CHARGE
* Charge of each served pixel's vdd and vadc1 pins within 50 us of its ack, over its level in the
* 4 us after. The same on vdd for the served pixel's smoothed difference from its twin, at its ack and
* at the group's last copy, which must agree, or the delay lines lost part of the event.
let ack_on = t_serve
let ack_off = t_serve_off
let copy_on = 65
let copy_off = 64
foreach group on off
  let ack_start = ack_{$group}
  let ack_window = ack_start + 50u
  let idle_end = ack_window + 4u
  meas tran vdd_integral integ i(vsense_{$group}_vdd) from=$&ack_start to=$&ack_window
  meas tran adc1_integral integ i(vsense_{$group}_vadc1) from=$&ack_start to=$&ack_window
  meas tran vdd_idle avg i(vsense_{$group}_vdd) from=$&ack_window to=$&idle_end
  meas tran adc1_idle avg i(vsense_{$group}_vadc1) from=$&ack_window to=$&idle_end
  meas tran drive_integral integ v(drive_{$group}_vdd) from=$&ack_start to=$&ack_window
  meas tran drive_idle avg v(drive_{$group}_vdd) from=$&ack_window to=$&idle_end
  let charge = (vdd_integral - vdd_idle * 50u + adc1_integral - adc1_idle * 50u) * 1e12
  let drive_charge = (drive_integral - drive_idle * 50u) / rail_gain * 1e12
  let ack_start = ack_start + 31 * cycle
  let ack_window = ack_start + 50u
  let idle_end = ack_window + 4u
  let copy = copy_{$group}
  meas tran copy_integral integ v(delayed_vdd_$&copy) from=$&ack_start to=$&ack_window
  meas tran copy_idle avg v(delayed_vdd_$&copy) from=$&ack_window to=$&idle_end
  let copy_charge = (copy_integral - copy_idle * 50u) / rail_gain * 1e12
  let copy_error_pct = 100 * (copy_charge - drive_charge) / drive_charge
  let copy_error_{$group} = copy_error_pct
  echo "{$group}_event_charge_pc = $&charge"
  echo "{$group}_difference_vdd_charge_pc = $&drive_charge"
  echo "{$group}_last_copy_vdd_charge_pc = $&copy_charge"
  echo "{$group}_last_copy_error_pct = $&copy_error_pct"
end

* LOADED AND SERVED
* The vdiff figure is voided to a failing value unless both groups held their requests and were
* served, each pending pixel's vss pin carried at least its pull-ups' current, the copies drew 31 times
* the simulated pixels' pending current within 5%, and the last copies' vdd charge is within 5%.
let loaded = 1
if pending_groups lt 2 or served_groups lt 2
  echo "only $&pending_groups groups held a request at their ack and $&served_groups were served"
  let loaded = 0
end
if on_vss_pending_ua lt on_pullup_ua or off_vss_pending_ua lt off_pullup_ua or on_pullup_ua lt 0.1 or off_pullup_ua lt 0.1
  echo "a pending pixel's vss pin did not carry its pull-ups' current"
  let loaded = 0
end
if abs(copies_vss_pending_ua - copies_expected_ua) gt 0.05 * copies_expected_ua
  echo "the copies drew $&copies_vss_pending_ua uA of pending current on vss, against $&copies_expected_ua uA"
  let loaded = 0
end
if abs(copy_error_on) gt 5 or abs(copy_error_off) gt 5
  echo "a delayed copy lost part of its event's charge"
  let loaded = 0
end
if loaded eq 0
  let vdiff_move_mv = 1e3
end

* MID-SPAN MOVES
* Each line at the quiet pixel's tap: pending against served, and the largest excursion from the
* reference over the burst, in uV.
foreach line vg_pr vb_pr vadc1 vadc2 vb_sf vref von voff vb_diff vb_cmp vb_refr vdd vss
  meas tran line_reference find v({$line}_33) at=$&before
  meas tran line_pending find v({$line}_33) at=$&start
  meas tran line_served find v({$line}_33) at=$&end_level
  meas tran line_highest max v({$line}_33) from=$&before to=$&t_end
  meas tran line_lowest min v({$line}_33) from=$&before to=$&t_end
  let move = (line_pending - line_served) * 1e6
  let line_rise = line_highest - line_reference
  let line_fall = line_reference - line_lowest
  let peak = 1e6 * (line_rise * (line_rise ge line_fall) + line_fall * (line_rise lt line_fall))
  echo "{$line}_move_uv = $&move"
  echo "{$line}_peak_uv = $&peak"
end

echo "pending_groups = $&pending_groups"
echo "served_groups = $&served_groups"
echo "light_move_mv = $&light_move_mv"
echo "service_move_mv = $&service_move_mv"
echo "vdiff_move_mv = $&vdiff_move_mv"
echo "requests = $&requests"
.endc
.end
