photoreceptor loop from photocurrent to vph
.include benches/periphery.spice
.include benches/photodiode.spice
.include benches/bias_frontend.spice
.param iph=2n

vdd vdd 0 {vdd}
xbias vg_pr vb_pr vb_sf vref1 vref2 vdd 0 bias_frontend
xdut pd vph vg_pr vb_pr vdd 0 photoreceptor
xpd pd logi 0 photodiode iph={iph}

* NEXT STAGE
* The preamp loads vph with its first follower. Its vadc lines sit near the adaptation cell's
* typical values, which set the follower's own operating point well enough for its input load.
xload vph vo1 vo vadc1 vadc2 vb_sf vdd 0 preamp
vadc1 vadc1 0 {vdd - 1.23}
vadc2 vadc2 0 0.9
cwire vph 0 1f
vlogi logi 0 dc 0 ac 1

.control
save vph pd @n.xdut.xclamp.nsg13_hv_nmos[gm] @n.xdut.xclamp.nsg13_hv_nmos[gds] @n.xdut.xload.nsg13_hv_pmos[gm] @n.xdut.xload.nsg13_hv_pmos[gds]

* CLAMP GAIN
* gm of the clamp over the conductance of its own output node, without the feedback source.
op
let clamp_gain = @n.xdut.xclamp.nsg13_hv_nmos[gm] / (@n.xdut.xclamp.nsg13_hv_nmos[gds] + @n.xdut.xload.nsg13_hv_pmos[gm] + @n.xdut.xload.nsg13_hv_pmos[gds])
echo "clamp_gain = $&clamp_gain"

* PEAKING
ac dec 40 0.1 100meg
let response = mag(v(vph))
let peaking = db(vecmax(response) / response[0])
echo "peaking_db = $&peaking"
.endc
.end
