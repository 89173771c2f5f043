noise from the photodiode to vdiff at 200 pA
.include benches/periphery.spice
.include benches/photodiode.spice
.include benches/bias_frontend.spice
.include benches/bias_backend.spice
.include benches/bias_adaptation.spice
.include benches/thresholds.spice
.include cells/adaptation.spice

* The anchor gives the floating node about 1e-14 S and the adaptation amplifiers run on pA, far below
* the default gmin of 1e-12 S. With that gmin .op fell back to a transient op that left vdiff and
* vadc1 at a rail. A lower gmin and more Newton steps let .op converge.
.options itl1=500 gmin=1e-15

.param iph=200p

vsupply vdd 0 {vdd}
vref vref 0 {vrefdc}
von von 0 {vrefdc - vthr}
voff voff 0 {vrefdc + vthr}

* BIAS
xbias_frontend vg_pr vb_pr vb_sf vref1 vref2 vdd 0 bias_frontend
xbias_backend vb_diff vb_cmp vb_refr vdd 0 bias_backend

* ADAPTATION
* The mean photodiode sees the pixel's photocurrent, so the replica and the pixel share one operating point.
xbias_adaptation vb_fb vdd 0 bias_adaptation
vboost boost 0 0
vmean mean 0 0
xmean_photodiode pdm mean 0 photodiode iph={iph}
xadaptation pdm vg_pr vb_pr vb_sf vref1 vref2 vb_fb boost vadc1 vadc2 vdd 0 adaptation

* CHAIN
* The reset switch is released but anchored, so .op finds the floating node near vref.
vlogi logi 0 dc 0 ac 1
xphotodiode pd logi 0 photodiode iph={iph}
xphoto pd vph vg_pr vb_pr vdd 0 photoreceptor
xpreamp vph vo1 vo vadc1 vadc2 vb_sf vdd 0 preamp
xdiff vo vdiff vref rst vb_diff vdd 0 differencing
xanchor rst vdd 0 rst_anchor vs={vrefdc}
xcmp_on von vdiff on vb_cmp vdd 0 comparator
xcmp_off vdiff voff off vb_cmp vdd 0 comparator

* WIRE LOADS
cw_pd pd 0 0.5f
cw_vph vph 0 1f
cw_vo1 vo1 0 1f
cw_vo vo 0 3f
cw_vdiff vdiff 0 2f

.control
* OPERATING POINT
op
let offset = 1000 * (v(vdiff) - v(vref))
echo "vdiff_offset_mv = $&offset"
set offset_mv = "$&offset"
let vadc1_v = v(vadc1)
let vadc2_v = v(vadc2)
echo "vadc1_v = $&vadc1_v"
echo "vadc2_v = $&vadc2_v"
let vo1_error = 1000 * (v(vo1) - v(vref1))
let vo_error = 1000 * (v(vo) - v(vref2))
echo "vo1_error_mv = $&vo1_error"
echo "vo_error_mv = $&vo_error"
set vo_error_mv = "$&vo_error"

* GAIN AND HIGH-PASS CORNER
ac dec 20 1m 10meg
let gain = mag(v(vdiff))
meas ac midband_gain find gain at=100
let edge = midband_gain / sqrt(2)
meas ac hp_corner_hz when gain=edge rise=1
set midband = "$&midband_gain"

* NOISE
* The summary interval of 1000 points keeps the per-device totals without printing every point.
noise v(vdiff) vlogi dec 20 1 1meg 1000
let noise_rms = onoise_total / $midband
if abs($offset_mv) gt 50
  echo "vdiff is more than 50 mV from vref, so the noise figure is void"
  let noise_rms = 1
end
if abs($vo_error_mv) gt 50
  echo "the adaptation left vo more than 50 mV from vref2, so the noise figure is void"
  let noise_rms = 1
end
echo "noise_rms = $&noise_rms"

* CONTRIBUTIONS
* Each device's channel, induced-gate and flicker parts, in log-intensity units. PSP lists two
* flicker vectors per device, and the name picks the one that carries the value.
let noise_photodiode = onoise_total_r.xphotodiode.rshot_thermal / $midband
echo "noise_photodiode = $&noise_photodiode"
let listed = noise_photodiode^2
foreach generator n.xphoto.xfb.nsg13_hv_pmos n.xphoto.xclamp.nsg13_hv_nmos n.xphoto.xload.nsg13_hv_pmos n.xpreamp.xfollower1.nsg13_hv_nmos n.xpreamp.xsink1.nsg13_hv_nmos n.xpreamp.xdriver1.nsg13_hv_pmos n.xpreamp.xload1.nsg13_hv_nmos n.xdiff.xm1.nsg13_hv_nmos n.xdiff.xm2.nsg13_hv_nmos n.xbias_frontend.xload.nsg13_hv_pmos n.xbias_frontend.xsf.xmaster.nsg13_hv_nmos
  let share = sqrt(onoise_total_{$generator}_idid^2 + onoise_total_{$generator}_igig^2 + onoise_total_{$generator}_flicker^2) / $midband
  let listed = listed + share^2
  echo "share of $generator: $&share"
end

* REMAINDER
* Every device not listed above, the adaptation cell among them.
let noise_other = sqrt(abs((onoise_total / $midband)^2 - listed))
echo "noise_other = $&noise_other"
.endc
.end
