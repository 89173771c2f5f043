model photoreceptor: response from the log photocurrent to vph at one photocurrent
.include benches/periphery.spice
.include benches/photodiode.spice
.include benches/bias_frontend.spice
.param iph=2n

vdd vdd 0 {vdd}
xbias vg_pr vb_pr vb_sf vref1 vref2 vdd 0 bias_frontend
xdut pd vph vg_pr vb_pr vdd 0 photoreceptor
xpd pd logi 0 photodiode iph={iph}
vlogi logi 0 dc 0 ac 1

* NEXT STAGE
* The preamp's first follower loads vph, at the vadc levels of the photoreceptor loop bench.
xload vph vo1 vo vadc1 vadc2 vb_sf vdd 0 preamp
vadc1 vadc1 0 {vdd - 1.23}
vadc2 vadc2 0 0.9
cwire vph 0 1f

.control
op
ac dec 20 1 100meg
wrdata response.txt v(vph)
let dc_gain = mag(v(vph)[0])
echo "photoreceptor_dc_gain = $&dc_gain"
.endc
.end
