comparator alone: input-referred trip as inp is swept slowly through inn
.include benches/periphery.spice
.include benches/bias_backend.spice

.param vcm=1.17

vsupply vdd 0 {vdd}
vhalf half 0 {vdd/2}
xbias vb_diff vb_cmp vb_refr vdd 0 bias_backend

* STIMULUS
* 40 mV in 2 ms: a trip delay of 10 us moves the trip by 0.2 mV.
vinn inn 0 {vcm}
vinp inp 0 pwl(0 {vcm - 20m} 0.2m {vcm - 20m} 2.2m {vcm + 20m})
xdut inp inn out vb_cmp vdd 0 comparator

* LOAD
* The handshake's request pull-down gate and the route to it.
xgate_load 0 out 0 0 sg13_hv_nmos w=1u l=0.45u
cwire out 0 1f

.control
tran 0.5u 2.2m
meas tran half_level find v(half) at=1u
meas tran inn_level find v(inn) at=1u
meas tran inp_trip find v(inp) when v(out)=half_level rise=1 from=0.2m
let trip_mv = (inp_trip - inn_level) * 1e3
echo "trip_mv = $&trip_mv"
.endc
.end
