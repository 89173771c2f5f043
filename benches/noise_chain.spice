.include benches/periphery.spice
.include benches/photodiode.spice
.include benches/bias_frontend.spice
.include benches/bias_backend.spice
.include benches/bias_adaptation.spice
.include benches/thresholds.spice
.include cells/adaptation.spice

* NOISE CHAIN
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
* The leaves come extracted, so only the core's own wires between them are estimated here, from their
* lengths in the drawn core at about 0.1 fF/um. pd gets the photodiode's own connection.
cw_pd pd 0 0.5f
cw_vph vph 0 1f
cw_vo vo 0 2f
cw_vdiff vdiff 0 5f
