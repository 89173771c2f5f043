differencing stage in reset and in hold
.include benches/periphery.spice
.include benches/bias_backend.spice

* RESET, UNITY FEEDBACK
* The test signal rides on vref, so vdiff follows it through the closed switch.
vsupply vdd 0 {vdd}
xbias_r vb_diff_r vb_cmp_r vb_refr_r vdd 0 bias_backend
vref_r vref_r 0 dc 1.5 ac 1
von_r von_r 0 1.17
voff_r voff_r 0 1.83
vsrc_r src_r 0 2.0
* preamp output resistance and wiring
rsrc_r src_r vo_r 300k
cwire_r vo_r 0 10f
xd_r vo_r vdiff_r vref_r vdd vb_diff_r vdd 0 differencing
xon_r von_r vdiff_r on_r vb_cmp_r vdd 0 comparator
xoff_r vdiff_r voff_r off_r vb_cmp_r vdd 0 comparator

* HOLD, C1 AND C2 IN THE LOOP
* rst_anchor holds the released switch at about 50 TOhm, so .op finds the floating node. Its vs is
* the vref level.
xbias_h vb_diff_h vb_cmp_h vb_refr_h vdd 0 bias_backend
vref_h vref_h 0 1.5
von_h von_h 0 1.17
voff_h voff_h 0 1.83
xanchor rst_h vdd 0 rst_anchor vs=1.5
vsrc_h src_h 0 dc 2.0 ac 1
rsrc_h src_h vo_h 300k
cwire_h vo_h 0 10f
xd_h vo_h vdiff_h vref_h rst_h vb_diff_h vdd 0 differencing
xon_h von_h vdiff_h on_h vb_cmp_h vdd 0 comparator
xoff_h vdiff_h voff_h off_h vb_cmp_h vdd 0 comparator


* At 0 C the anchored switch conducts about 2e-15 S, as little as the gmin with which .op's gmin
* stepping ends, so that last step landed far from the solution: at sf and ss, 3.6 V, 0 C the .op fell
* back to a transient op that left vdiff at the rail. Stepping down to 1e-18 S finds it at every corner.
.options gmin=1e-18

.control
* A failed .op turns into a transient op, which shows here as an offset of hundreds of mV.
op
let offset = 1000*(v(vdiff_h) - v(vref_h))
echo "vdiff_offset_mv = $&offset"

ac dec 50 1m 100meg
let reset_db = db(v(vdiff_r)/v(vref_r))
let hold_db = db(v(vdiff_h)/v(vo_h))
meas ac reset_lf_db find reset_db at=10
meas ac hold_gain_db find hold_db at=1k
let reset_pk = vecmax(reset_db) - reset_lf_db
let hold_pk = vecmax(hold_db) - hold_gain_db
echo "reset_peaking_db = $&reset_pk"
echo "hold_peaking_db = $&hold_pk"

* PHASE MARGIN IN RESET
* The switch closes the loop inside the cell. A follower's response is T/(1 + T), so T = H/(1 - H).
let reset_response = v(vdiff_r) / v(vref_r)
let loop_gain = reset_response / (1 - reset_response)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac reset_unity_hz when loop_mag=1 fall=1
meas ac reset_unity_phase find loop_phase at=reset_unity_hz
let reset_margin = 180 + reset_unity_phase
echo "reset_phase_margin_deg = $&reset_margin"

* the lower -3 dB point, where the hold gain rises through midband less 3 dB
let corner_db = hold_gain_db - 3.0103
meas ac hp_corner_hz when hold_db=$&corner_db rise=1
.endc
.end
