* ARRAY PERIPHERY
* Uses the bias, threshold, photodiode and periphery subcircuits, so a deck includes those files too.
* The row's two edges share each line's node here. The bias lines have no decoupling capacitor, which
* is harsher than a decoupled periphery: with 10 pF on vg_pr the burst bench stopped at ss_hot with
* 'timestep too small' at vg_pr when the row's power-up resets ended together, and ran through without.
.subckt array_periphery vg_pr vb_pr vadc1 vadc2 vb_sf vref von voff vb_diff vb_cmp vb_refr vdd vss
+ vddd vb_pullup boost_enable iph=2n pixels=4096 row=64

* BIAS AND THRESHOLDS
xbias_frontend vg_pr vb_pr vb_sf vref1 vref2 vdd vss bias_frontend
xbias_backend vb_diff vb_cmp vb_refr vdd vss bias_backend
xbias_adaptation vb_fb vdd vss bias_adaptation
xthresholds vref von voff vss threshold_lines
xpullup_master vb_pullup vdd vss pmaster ib=0.5u w=0.5u l=4u

* ADAPTATION
* Boost is held high through .op and the first microseconds, which gives the pA loops an operating
* point by construction; boost-on and boost-off equilibria differ by under 3 mV.
xmean_photodiode pdm mean vss photodiode iph={iph}
vmean mean vss 0
xboost boost boost_enable vdd vss boost_driver
xadaptation pdm vg_pr vb_pr vb_sf vref1 vref2 vb_fb boost vadc1 vadc2 vdd vss adaptation pixels={pixels}

* REST OF THE ARRAY
* One pixel at the mean, held in reset, stands for every pixel outside the row. A copy of its vadc
* currents for each of the others loads the lines here, so its capacitors scale with its transistors.
xrest_photodiode rest_pd rest_dark vss photodiode iph={iph}
vrest_dark rest_dark vss 0
vrest_adc1 vadc1 rest_adc1 0
vrest_adc2 vadc2 rest_adc2 0
frest_adc1 vadc1 vss vrest_adc1 {pixels - row - 1}
frest_adc2 vadc2 vss vrest_adc2 {pixels - row - 1}
vrest_hold rest_hold vss {vddd}
rrest_hold rest_hold rest_ack_logic 1k
xrest_ack_shifter rest_ack_logic rest_ack vddd vdd vss ack_shifter
xrest rest_pd vg_pr vb_pr rest_adc1 rest_adc2 vb_sf vref von voff vb_diff vb_cmp vb_refr rest_ack rest_on rest_off
+ vdd vss pixel
xrest_pullup_on rest_on vb_pullup vdd req_pullup
xrest_pullup_off rest_off vb_pullup vdd req_pullup
.ends array_periphery
