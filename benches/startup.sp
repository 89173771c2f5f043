startup: supply ramp with boost, adaptation and one pixel acknowledged through a transistor loop-back, the rest of the array lumped
.include benches/photodiode.spice
.include benches/periphery.spice
.include benches/thresholds.spice
.include benches/bias_frontend.spice
.include benches/bias_backend.spice
.include benches/bias_adaptation.spice
.include benches/loopback.spice
.include benches/array_load.spice
.include cells/pixel.spice
.include cells/adaptation.spice

* The pA-level amplifiers need more Newton steps and a gmin stepping that ends far below their own
* conductances, or .op falls back to a transient op.
.options itl1=500 gmin=1e-18

.param iph=2n
.param ramp=100u
.param boost_time=20m
.param boost_end={ramp + boost_time}
.param hold=1
.param pixels=4096

* SUPPLY, REFERENCES AND BOOST
* Each source has a DC value for .op, which gives the final state with boost low, and a ramp for the
* transient.
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vref_source vref_drive 0 dc {vrefdc} pwl(0 0 {ramp} {vrefdc})
rref vref_drive vref 10k
von_source von_drive 0 dc {vrefdc - vthr} pwl(0 0 {ramp} {vrefdc - vthr})
ron von_drive von 10k
voff_source voff_drive 0 dc {vrefdc + vthr} pwl(0 0 {ramp} {vrefdc + vthr})
roff voff_drive voff 10k
venable enable_drive 0 dc 0 pwl(0 0 {ramp} {vdd} {boost_end} {vdd} {boost_end + 10u} 0)
renable enable_drive enable 1k
xboost boost enable vdd 0 boost_driver
vramp_mark ramp_mark 0 {ramp}
vboost_mark boost_mark 0 {boost_end}

* PHOTODIODES
vlogi logi 0 0
xphotodiode pd logi 0 photodiode iph={iph}
vmean mean 0 0
xmean_photodiode pdm mean 0 photodiode iph={iph}

* PIXEL AND ADAPTATION
xpixel pd vg_pr vb_pr vadc1 vadc2 vb_sf vref von voff vb_diff vb_cmp vb_refr ack req_on_n req_off_n vdd 0 pixel
* The cell's operating-point hint is off, because uic would start its lines and hold nodes there.
xadaptation pdm vg_pr vb_pr vb_sf vref1 vref2 vb_fb boost vadc1 vadc2 vdd 0 adaptation hint=0
xbias_frontend vg_pr vb_pr vb_sf vref1 vref2 vdd 0 bias_frontend
xbias_backend vb_diff vb_cmp vb_refr vdd 0 bias_backend
xbias_adaptation vb_fb vdd 0 bias_adaptation

* REST OF THE ARRAY
* The other pixels of the array at the same light, lumped, with the lines' capacitance, so the cell
* starts against its whole load.
xarray vg_pr vb_pr vb_sf vadc1 vadc2 vdd 0 array_load copies={pixels - 1} iph={iph}

* REQUEST LINES AND LOOP-BACK
* The periphery holds ack high while boost is on, and in .op, so the pixel stays in reset. Otherwise
* every 40 mV that the boosted loops move vo is an event, and these events stopped the transient on
* timestep too small at ss_cold and ff_hot. In .op the reset also gives the floating node a DC path.
* vadc1 and vadc2 do not depend on that state.
* hold=0 drops this duty, to show what happens without it (--at hold=0).
vhold hold_n 0 dc {vdd*(1 - hold)} pwl(0 0 {ramp} {vdd*(1 - hold)} {boost_end} {vdd*(1 - hold)} {boost_end + 10u} {vdd})
xpullup_master vb_pullup vdd 0 pmaster ib=0.5u w=0.5u l=4u
xpullup_on req_on_n vb_pullup vdd req_pullup
xpullup_off req_off_n vb_pullup vdd req_pullup
xloopback req_on_n req_off_n hold_n ack vdd 0 loopback_ack

.save v(vadc1) v(vadc2) v(req_on_n) v(req_off_n) v(vdd) v(ack) v(ramp_mark) v(boost_mark)

.control
op
let op1 = v(vadc1)
let op2 = v(vadc2)
* Variables outlive the plot, which the transient replaces.
set final1 = $&op1
set final2 = $&op2
echo "vadc1_op_v = $final1"
echo "vadc2_op_v = $final2"

* Only .op needs the smaller gmin, so the transient runs with the project's value. It starts with
* uic from every node at 0 V, the true power-up state. Without it ngspice computed a first point from
* the sources' dc values, which converged only by its transient fallback, and the run then began
* from that half-settled state as the supply stepped to 0 V.
option gmin=1e-15
tran 10u 100m 0 20u uic

* SETTLING
* The error starts near 2 V, and its last downward crossing of 5 mV is the settling time. The last
* sample is forced to zero so that the crossing always exists, and a run that ends above 5 mV is failed.
let error1 = abs(v(vadc1) - $final1)
let error2 = abs(v(vadc2) - $final2)
let error = error1 * (error1 gt error2) + error2 * (error1 le error2)
let last = length(error) - 1
let error_end = error[last]
let error_forced = error
let error_forced[last] = 0
meas tran settle_s when error_forced=5m fall=last
let t_ramp = v(ramp_mark)[0]
let settle_ms = (settle_s - t_ramp) * 1000
if error_end gt 5m
  let settle_ms = 1e3
end
echo "settle_ms = $&settle_ms"

* RESIDUALS
let t_boost = v(boost_mark)[0]
meas tran vadc1_boost find v(vadc1) at=$&t_boost
meas tran vadc2_boost find v(vadc2) at=$&t_boost
meas tran vadc1_end find v(vadc1) at=100m
meas tran vadc2_end find v(vadc2) at=100m
let vadc1_boost_mv = (vadc1_boost - $final1) * 1000
let vadc2_boost_mv = (vadc2_boost - $final2) * 1000
let vadc1_end_mv = (vadc1_end - $final1) * 1000
let vadc2_end_mv = (vadc2_end - $final2) * 1000
echo "vadc1_boost_mv = $&vadc1_boost_mv"
echo "vadc2_boost_mv = $&vadc2_boost_mv"
echo "vadc1_end_mv = $&vadc1_end_mv"
echo "vadc2_end_mv = $&vadc2_end_mv"

* HELD REQUESTS
meas tran req_on_end find v(req_on_n) at=100m
meas tran req_off_end find v(req_off_n) at=100m
meas tran vdd_end find v(vdd) at=100m
let held_requests = (req_on_end lt vdd_end / 2) + (req_off_end lt vdd_end / 2)
echo "held_requests = $&held_requests"
.endc
.end
