* BENCH CHANNEL
* One pixel, its adaptation cell and the bench periphery. The pixel's supply and vadc lines pass through
* zero-volt sources so that benches can split the pixel's own current from the periphery's.
.include benches/photodiode.spice
.include benches/periphery.spice
.include benches/bias_frontend.spice
.include benches/bias_backend.spice
.include benches/bias_adaptation.spice
.include cells/pixel.spice
.include cells/adaptation.spice

.subckt channel logi ack_logic rx_on rx_off vref von voff vddd vdd vss iph=2n iph_mean=2n
xphotodiode pd logi vss photodiode iph={iph}
xmean_photodiode pdm mean vss photodiode iph={iph_mean}
vmean mean vss 0

* PIXEL
vpixel_supply vdd vdd_pixel 0
vpixel_adc1 vadc1 vadc1_pixel 0
vpixel_adc2 vadc2 vadc2_pixel 0
xpixel pd vg_pr vb_pr vadc1_pixel vadc2_pixel vb_sf vref von voff vb_diff vb_cmp vb_refr ack req_on_n req_off_n
+ vdd_pixel vss pixel

* ADAPTATION AND BIAS
xadaptation pdm vg_pr vb_pr vb_sf vref1 vref2 vb_fb boost vadc1 vadc2 vdd vss adaptation
* Boost is on through .op and the first 20 us, while ack still holds the pixel in reset. The pA loops
* then run at 10^4 times their current, so .op converges by construction rather than by the Newton
* path, and the hold nodes keep that level within the few mV between the boosted and the idle
* equilibria, which the loops' corner below 0.1 Hz leaves unchanged for the length of any bench.
venable enable vss pwl(0 {vdd} 20u {vdd} 20.1u 0)
xboost boost enable vdd vss boost_driver
xbias_frontend vg_pr vb_pr vb_sf vref1 vref2 vdd vss bias_frontend
xbias_backend vb_diff vb_cmp vb_refr vdd vss bias_backend
xbias_adaptation vb_fb vdd vss bias_adaptation

* REQUEST LINES
xpullup_master vb_pullup vdd vss pmaster ib=0.5u w=0.5u l=4u
xpullup_on req_on_n vb_pullup vdd req_pullup
xpullup_off req_off_n vb_pullup vdd req_pullup
xreceiver_on req_on_n rx_on vddd vss req_receiver
xreceiver_off req_off_n rx_off vddd vss req_receiver
crx_on rx_on vss 5f $ synchroniser input and its route
crx_off rx_off vss 5f

* ACKNOWLEDGE
xack_shifter ack_logic ack vddd vdd vss ack_shifter
.ends channel
