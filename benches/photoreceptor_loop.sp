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

* CLAMP DRIVE
* Open at first. For the clamp gain it holds pd at its own operating point and carries the test
* signal, so the loop through the feedback transistor no longer sets pd.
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

* PHASE MARGIN
* The loop runs wholly inside the cell, so it cannot be broken from outside. With no path around the
* loop, the closed-loop response is H0*T/(1 + T), so T = H/(H0 - H) with H0 its low-frequency value.
* H0 is raised by 1e-9 so the first point does not divide by zero.
let loop_gain = v(vph) / (v(vph)[0] * (1 + 1e-9) - v(vph))
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac unity_hz when loop_mag=1 fall=1
meas ac unity_phase find loop_phase at=unity_hz
let phase_margin = 180 + unity_phase
echo "phase_margin_deg = $&phase_margin"

* CLAMP GAIN
* From pd to vph with pd driven, so device probes are not needed and the figure holds on an extracted
* netlist. It counts the feedback transistor's source conductance at vph, about 1% of the load's.
alter vforce dc = $pd_level
alter vforce acmag = 1
alter vlogi acmag = 0
alter rforce = 1e-3
ac lin 1 10 10
let clamp_gain = mag(v(vph)) / mag(v(pd))
echo "clamp_gain = $&clamp_gain"
.endc
.end
