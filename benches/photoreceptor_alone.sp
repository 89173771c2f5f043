photoreceptor alone: clamp gain and loop peaking, loaded by the preamp input
.include benches/periphery.spice
.include benches/photodiode.spice
.include benches/bias_frontend.spice
.param iph=200p

vdd vdd 0 {vdd}
xbias vg_pr vb_pr vb_sf vref1 vref2 vdd 0 bias_frontend
xdut pd vph vg_pr vb_pr vdd 0 photoreceptor
xpd pd logi 0 photodiode iph={iph}
vlogi logi 0 dc 0 ac 1

* NEXT STAGE
* The preamp input is the gate of its first follower, 4u/2u, whose source follows the gate. Its share
* of the gate capacitance and the wire to the preamp stand in for it.
cfollower vph 0 4f
cwire vph 0 1f

* PD FORCING
* rforce is open while the loop settles; it then closes onto vforce at the settled pd level.
vforce force 0 dc 0 ac 0
rforce force pd 1e15

.control
* PEAKING
op
let pd_level = v(pd)
set pd_level = "$&pd_level"
ac dec 40 0.1 100meg
let response = mag(v(vph))
let peaking = db(vecmax(response) / response[0])
echo "peaking_db = $&peaking"

* CLAMP GAIN
* pd is held by vforce at its settled level, so vph moves by the clamp gain against the load and
* the feedback transistor's source.
alter vforce dc = $pd_level
alter vforce acmag = 1
alter vlogi acmag = 0
alter rforce = 1e-3
ac lin 1 10 10
let clamp_gain = mag(v(vph)) / mag(v(pd))
echo "clamp_gain = $&clamp_gain"
.endc
.end
