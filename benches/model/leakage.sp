model leakage: current out of the floating node in the hold state, and the capacitance that it discharges
.include benches/periphery.spice
.include benches/bias_backend.spice
.include benches/thresholds.spice

vsupply vdd 0 {vdd}
xbias vb_diff vb_cmp vb_refr vdd 0 bias_backend
vref vref 0 {vrefdc}
vsource source 0 2.0

* FLOATING NODE HELD AT VREF
* A source on the inner node holds it at vref with the switch open, and a servo on the amplifier's
* vref input brings vdiff to vref as well, so the open switch sees no drain-source voltage.
vfloat xleak.float 0 {vrefdc}
bservo servo 0 v = 2*v(vref) - v(vdiff_leak)
rsource_leak source vo_leak 300k
xleak vo_leak vdiff_leak servo rst_leak vb_diff vdd 0 differencing
vrst rst_leak 0 0

* HOLD, FOR THE CAPACITANCE
* The anchored hold of the differencing loop bench. A test current into the floating node moves vdiff
* by I/(j w C2) in the passband.
xanchor rst_hold vdd 0 rst_anchor vs={vrefdc}
rsource_hold source vo_hold 300k
cwire_hold vo_hold 0 10f
xhold vo_hold vdiff_hold vref rst_hold vb_diff vdd 0 differencing
itest 0 xhold.float dc 0 ac 1

* The floating node carries fA, so gmin stays far below it.
.options gmin=1e-18

.control
op
let leak_fa = -1e15 * i(vfloat)
let vdiff_leak_mv = 1000 * (v(vdiff_leak) - v(vref))
let vdiff_hold_mv = 1000 * (v(vdiff_hold) - v(vref))
echo "leak_fa = $&leak_fa"
echo "vdiff_leak_mv = $&vdiff_leak_mv"
echo "vdiff_hold_mv = $&vdiff_hold_mv"
ac lin 1 1k 1k
let c_hold_ff = 1e15 / (2 * 3.14159265 * 1000 * mag(v(vdiff_hold)))
echo "c_hold_ff = $&c_hold_ff"
.endc
.end
