burst_crosstalk: 64 pending requests on a row served one at a time, with a quiet pixel at mid-span
.include benches/photodiode.spice
.include benches/periphery.spice
.include benches/thresholds.spice
.include benches/bias_frontend.spice
.include benches/bias_backend.spice
.include benches/bias_adaptation.spice
.include benches/array_straps.spice
.include benches/array_periphery.spice
.include benches/array_sites.spice
.include benches/row_burst.spice
.include cells/pixel.spice
.include cells/adaptation.spice

* KLU, because Sparse took about four times as long on this row of 66 extracted pixels, .op and
* transient alike. No .noise runs here, which is what KLU breaks.
.options itl1=500 itl2=200 klu

.param iph=2n
.param vddd=1.2

* TIMING
* Every pixel leaves reset at t_release, and its refractory time keeps it there for about 7 us more.
* The quiet pixel's vdiff has settled by t_light, when the burst pixels' light steps and they fire.
* The receiver then serves them from t_serve, one four-phase cycle a pixel, left to right.
.param t_release=50u
.param t_light=80u
.param t_serve=86u
.param cycle=0.6u
.param ack_time=0.3u
.param edge=10n
.param t_end=140u

* BURST PIXEL
* Half the row steps by +0.5 and half by -0.5, so both request lines are pending and the light steps
* largely cancel on the lines. slot is the pixel's turn in the receiver's queue.
.subckt burst_site vg_pr vb_pr vadc1 vadc2 vb_sf vref von voff vb_diff vb_cmp vb_refr vdd vss
+ vdd_periphery vddd vb_pullup slot=0 contrast=0.5 iph=2n
vlight logi vss pwl(0 0 {t_light} 0 {t_light + 0.1u} {contrast})
xphotodiode pd logi vss photodiode iph={iph}
xpixel pd vg_pr vb_pr vadc1 vadc2 vb_sf vref von voff vb_diff vb_cmp vb_refr ack req_on_n req_off_n vdd vss pixel
xpullup_on req_on_n vb_pullup vdd_periphery req_pullup
xpullup_off req_off_n vb_pullup vdd_periphery req_pullup
* The ack from the receiver: high through power-up, then one pulse at the pixel's turn. Its tanh
* edges have no breakpoints, because each of the 64 pulses' breakpoints would restart the solver's
* step, which took most of the run.
back ack_drive 0 v = vddd * (1 - 0.5 * (1 + tanh((time - t_release) / edge))
+ + 0.5 * (1 + tanh((time - t_serve - slot * cycle) / edge))
+ - 0.5 * (1 + tanh((time - t_serve - slot * cycle - ack_time) / edge)))
rack ack_drive ack_logic 1k
xack_shifter ack_logic ack vddd vdd_periphery 0 ack_shifter
.ends burst_site

* SUPPLIES AND PERIPHERY
vsupply vdd 0 {vdd}
vground vss 0 0
vlogic vddd 0 {vddd}
vboost_enable boost_enable 0 pwl(0 {vdd} 5u {vdd} 5.1u 0)
vmark_light mark_light 0 {t_light}
vmark_serve mark_serve 0 {t_serve}
vmark_end mark_end 0 {t_end}
xperiphery vg_pr vb_pr vadc1 vadc2 vb_sf vref von voff vb_diff vb_cmp vb_refr vdd vss vddd vb_pullup boost_enable
+ array_periphery iph={iph}

* QUIET PIXEL AT POSITION 33
xquiet vg_pr_33 vb_pr_33 vadc1_33 vadc2_33 vb_sf_33 vref_33 von_33 voff_33 vb_diff_33 vb_cmp_33 vb_refr_33
+ vdd_33 vss_33 vdd vddd vb_pullup quiet_site iph={iph} release={t_release}

.save v(mark_light) v(mark_serve) v(mark_end) v(vdd) v(xquiet.xpixel.vdiff) v(xquiet.xpixel.vo)
+ v(xquiet.req_on_n) v(xquiet.req_off_n) v(vdd_33) v(vss_33) v(vref_33) v(von_33) v(voff_33)
+ v(vadc1_33) v(vadc2_33)
.save v(xburst1.req_on_n) v(xburst1.req_off_n) v(xburst2.req_on_n) v(xburst2.req_off_n) v(xburst3.req_on_n) v(xburst3.req_off_n) v(xburst4.req_on_n) v(xburst4.req_off_n) v(xburst5.req_on_n) v(xburst5.req_off_n) v(xburst6.req_on_n) v(xburst6.req_off_n) v(xburst7.req_on_n) v(xburst7.req_off_n) v(xburst8.req_on_n) v(xburst8.req_off_n) v(xburst9.req_on_n) v(xburst9.req_off_n) v(xburst10.req_on_n) v(xburst10.req_off_n) v(xburst11.req_on_n) v(xburst11.req_off_n) v(xburst12.req_on_n) v(xburst12.req_off_n) v(xburst13.req_on_n) v(xburst13.req_off_n) v(xburst14.req_on_n) v(xburst14.req_off_n) v(xburst15.req_on_n) v(xburst15.req_off_n) v(xburst16.req_on_n) v(xburst16.req_off_n)
.save v(xburst17.req_on_n) v(xburst17.req_off_n) v(xburst18.req_on_n) v(xburst18.req_off_n) v(xburst19.req_on_n) v(xburst19.req_off_n) v(xburst20.req_on_n) v(xburst20.req_off_n) v(xburst21.req_on_n) v(xburst21.req_off_n) v(xburst22.req_on_n) v(xburst22.req_off_n) v(xburst23.req_on_n) v(xburst23.req_off_n) v(xburst24.req_on_n) v(xburst24.req_off_n) v(xburst25.req_on_n) v(xburst25.req_off_n) v(xburst26.req_on_n) v(xburst26.req_off_n) v(xburst27.req_on_n) v(xburst27.req_off_n) v(xburst28.req_on_n) v(xburst28.req_off_n) v(xburst29.req_on_n) v(xburst29.req_off_n) v(xburst30.req_on_n) v(xburst30.req_off_n) v(xburst31.req_on_n) v(xburst31.req_off_n) v(xburst32.req_on_n) v(xburst32.req_off_n)
.save v(xburst34.req_on_n) v(xburst34.req_off_n) v(xburst35.req_on_n) v(xburst35.req_off_n) v(xburst36.req_on_n) v(xburst36.req_off_n) v(xburst37.req_on_n) v(xburst37.req_off_n) v(xburst38.req_on_n) v(xburst38.req_off_n) v(xburst39.req_on_n) v(xburst39.req_off_n) v(xburst40.req_on_n) v(xburst40.req_off_n) v(xburst41.req_on_n) v(xburst41.req_off_n) v(xburst42.req_on_n) v(xburst42.req_off_n) v(xburst43.req_on_n) v(xburst43.req_off_n) v(xburst44.req_on_n) v(xburst44.req_off_n) v(xburst45.req_on_n) v(xburst45.req_off_n) v(xburst46.req_on_n) v(xburst46.req_off_n) v(xburst47.req_on_n) v(xburst47.req_off_n) v(xburst48.req_on_n) v(xburst48.req_off_n) v(xburst49.req_on_n) v(xburst49.req_off_n)
.save v(xburst50.req_on_n) v(xburst50.req_off_n) v(xburst51.req_on_n) v(xburst51.req_off_n) v(xburst52.req_on_n) v(xburst52.req_off_n) v(xburst53.req_on_n) v(xburst53.req_off_n) v(xburst54.req_on_n) v(xburst54.req_off_n) v(xburst55.req_on_n) v(xburst55.req_off_n) v(xburst56.req_on_n) v(xburst56.req_off_n) v(xburst57.req_on_n) v(xburst57.req_off_n) v(xburst58.req_on_n) v(xburst58.req_off_n) v(xburst59.req_on_n) v(xburst59.req_off_n) v(xburst60.req_on_n) v(xburst60.req_off_n) v(xburst61.req_on_n) v(xburst61.req_off_n) v(xburst62.req_on_n) v(xburst62.req_off_n) v(xburst63.req_on_n) v(xburst63.req_off_n) v(xburst64.req_on_n) v(xburst64.req_off_n) v(xburst65.req_on_n) v(xburst65.req_off_n)

.control
tran 0.1u 140u 0 0.3u
meas tran t_light find v(mark_light) at=1u
meas tran t_serve find v(mark_serve) at=1u
meas tran t_end find v(mark_end) at=1u
meas tran half_level find v(vdd) at=1u
let half_level = half_level / 2

* QUIET PIXEL
* The reference is its vdiff 1 us before the light steps, over 20 us after its reset ended, so the
* move covers the requests' standing current from its onset to the end of the service.
let before = t_light - 1u
meas tran reference find v(xquiet.xpixel.vdiff) at=$&before
meas tran highest max v(xquiet.xpixel.vdiff) from=$&before to=$&t_end
meas tran lowest min v(xquiet.xpixel.vdiff) from=$&before to=$&t_end
let rise = highest - reference
let fall = reference - lowest
let vdiff_move_mv = 1000 * (rise * (rise ge fall) + fall * (rise lt fall))
let after_release = t_release + 2u
meas tran on_low min v(xquiet.req_on_n) from=$&after_release to=$&t_end
meas tran off_low min v(xquiet.req_off_n) from=$&after_release to=$&t_end
let requests = (on_low lt half_level) + (off_low lt half_level)

* THE BURST
* Every burst pixel must hold a request just before the receiver starts and none at the end, or the
* row was not served as a burst.
let late = t_end - 1u
let start = t_serve - 0.1u
let pending = 0
let left = 0
foreach position 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65
  meas tran on_before find v(xburst{$position}.req_on_n) at=$&start
  meas tran off_before find v(xburst{$position}.req_off_n) at=$&start
  meas tran on_late find v(xburst{$position}.req_on_n) at=$&late
  meas tran off_late find v(xburst{$position}.req_off_n) at=$&late
  let pending = pending + ((on_before lt half_level) or (off_before lt half_level))
  let left = left + ((on_late lt half_level) or (off_late lt half_level))
end
let served = pending - left
if pending lt 64
  echo "only $&pending of the 64 burst pixels held a request when the receiver started"
  let vdiff_move_mv = 1e3
end

* RAILS AT MID-SPAN
* The standing current of the pending requests, before service against after it.
foreach line vdd vss vref von voff vadc1 vadc2
  meas tran line_before find v({$line}_33) at=$&start
  meas tran line_after find v({$line}_33) at=$&late
  let move = (line_after - line_before) * 1e6
  echo "{$line}_move_uv = $&move"
end

echo "vdiff_move_mv = $&vdiff_move_mv"
echo "requests = $&requests"
echo "pending = $&pending"
echo "served = $&served"
.endc
.end
