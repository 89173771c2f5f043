budget_comparators: input offset of the ON and OFF comparators, each wired as in the pixel
.include benches/periphery.spice
.include benches/bias_backend.spice
.include benches/thresholds.spice

vsupply vdd 0 {vdd}
vhalf half 0 {vdd/2}
xbias vb_diff vb_cmp vb_refr vdd 0 bias_backend
xthresholds vref von voff 0 threshold_lines

* STIMULUS
* Each comparator sees its own copy of vdiff, swept through its threshold line at 20 mV/ms from 30 mV
* on the idle side; a trip delay of 10 us moves the trip by 0.2 mV. The 10 kOhm and 23 fF stand in
* for the differencing stage's output and the vdiff route.
vsweep_on drive_on 0 pwl(0 {vrefdc - vthr + 30m} 0.2m {vrefdc - vthr + 30m} 3.2m {vrefdc - vthr - 30m})
rsweep_on drive_on vdiff_on 10k
cwire_on vdiff_on 0 23f
vsweep_off drive_off 0 pwl(0 {vrefdc + vthr - 30m} 0.2m {vrefdc + vthr - 30m} 3.2m {vrefdc + vthr + 30m})
rsweep_off drive_off vdiff_off 10k
cwire_off vdiff_off 0 23f

* COMPARATORS
xcmp_on von vdiff_on on vb_cmp vdd 0 comparator
xcmp_off vdiff_off voff off vb_cmp vdd 0 comparator

* LOADS
* The handshake's request pull-down gates and their routes.
xgate_on 0 on 0 0 sg13_hv_nmos w=1u l=0.45u
cload_on on 0 1f
xgate_off 0 off 0 0 sg13_hv_nmos w=1u l=0.45u
cload_off off 0 1f

.save v(half) v(von) v(voff) v(vdiff_on) v(vdiff_off) v(on) v(off)

.control
tran 0.5u 3.2m
meas tran half_level find v(half) at=1u
meas tran von_level find v(von) at=1u
meas tran voff_level find v(voff) at=1u
meas tran on_idle max v(on) from=0.1m to=0.2m
meas tran off_idle max v(off) from=0.1m to=0.2m
meas tran trip_on find v(vdiff_on) when v(on)=half_level rise=1 from=0.2m
meas tran trip_off find v(vdiff_off) when v(off)=half_level rise=1 from=0.2m
* Positive offsets widen the threshold on either side.
let offset_on_mv = (von_level - trip_on) * 1e3
let offset_off_mv = (trip_off - voff_level) * 1e3
* An output already high before the sweep would time the wrong edge, so the figure is voided.
if on_idle gt half_level
  let offset_on_mv = 1e3
end
if off_idle gt half_level
  let offset_off_mv = 1e3
end
echo "offset_on_mv = $&offset_on_mv"
echo "offset_off_mv = $&offset_off_mv"
.endc
.end
