differencing stage alone, in reset, loaded by the ON and OFF comparators
.include benches/periphery.spice
.include benches/bias_backend.spice
.include cells/comparator.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vb_diff vb_cmp vb_refr vdd 0 bias_backend

* STAGE IN RESET
* The test signal rides on vref, so vdiff follows it through the closed switch.
vref vref 0 dc 1.5 ac 1
vsrc src 0 2.0
rsrc src vo 300k $ preamplifier output resistance
cwire vo 0 10f
xdut vo vdiff vref vdd vb_diff vdd 0 differencing

* COMPARATORS
von von 0 1.17
voff voff 0 1.83
xon von vdiff on vb_cmp vdd 0 comparator
xoff vdiff voff off vb_cmp vdd 0 comparator

.control
op
let offset = 1000*(v(vdiff) - v(vref))
echo "reset_offset_mv = $&offset"

ac dec 50 1m 100meg
let reset_db = db(v(vdiff)/v(vref))
meas ac reset_lf_db find reset_db at=10
let reset_pk = vecmax(reset_db) - reset_lf_db
echo "reset_peaking_db = $&reset_pk"
meas ac reset_bw_hz when reset_db=-3.0103 fall=1
.endc
.end
