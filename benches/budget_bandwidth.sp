budget_bandwidth: -3 dB frequency from the photocurrent to vph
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
* The preamp's first follower loads vph, with its vadc lines near the adaptation cell's typical values.
xload vph vo1 vo vadc1 vadc2 vb_sf vdd 0 preamp
vadc1 vadc1 0 {vdd - 1.23}
vadc2 vadc2 0 0.9
cwire vph 0 1f

.control
op
ac dec 40 0.1 100meg
let response = mag(v(vph))
let edge = response[0] / sqrt(2)
meas ac bandwidth when response=edge fall=1
let peaking = db(vecmax(response) / response[0])
echo "bandwidth_hz = $&bandwidth"
echo "peaking_db = $&peaking"
.endc
.end
