handshake alone: refractory time from the fall of ack to both requests asserted again
.include benches/periphery.spice
.include benches/bias_backend.spice

.param vddd=1.2

vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vhalf half 0 {vdd/2}
xbias vb_diff vb_cmp vb_refr vdd 0 bias_backend

* STIMULUS
* Both comparator outputs stay high, so each request returns as soon as the refractory time ends.
von on 0 {vdd}
voff off 0 {vdd}
vack ack_logic 0 pwl(0 0 20u 0 20.01u {vddd} 22u {vddd} 22.01u 0)
xack ack_logic ack vddd vdd 0 ack_shifter
xdut on off ack rst req_on_n req_off_n vb_refr vdd 0 handshake

* LOADS
* The reset switch of the differencing stage on rst, and on each request line its pull-up and the
* input gates of its receiver.
vfloat float 0 1.5
xswitch float rst float 0 sg13_hv_nmos w=0.3u l=0.45u
cw_rst rst 0 2f
xpullup_master vb_pullup vdd 0 pmaster ib=0.5u w=0.5u l=4u
xpullup_on req_on_n vb_pullup vdd req_pullup
xpullup_off req_off_n vb_pullup vdd req_pullup
xrx_on_n 0 req_on_n 0 0 sg13_hv_nmos w=0.6u l=0.45u
xrx_on_p vddd req_on_n vddd vddd sg13_hv_pmos w=1.2u l=0.45u
xrx_off_n 0 req_off_n 0 0 sg13_hv_nmos w=0.6u l=0.45u
xrx_off_p vddd req_off_n vddd vddd sg13_hv_pmos w=1.2u l=0.45u

.control
tran 10n 60u
meas tran half_level find v(half) at=1u
meas tran released_on max v(req_on_n) from=20u to=22u
meas tran released_off max v(req_off_n) from=20u to=22u
meas tran t_ack when v(ack)=half_level fall=1
meas tran t_on when v(req_on_n)=half_level fall=1 from=22u
meas tran t_off when v(req_off_n)=half_level fall=1 from=22u
let refractory_us = (max(t_on, t_off) - t_ack) * 1e6
* A request that the ack did not release gives no refractory time at all.
if released_on lt half_level or released_off lt half_level
  let refractory_us = 1e3
end
echo "refractory_us = $&refractory_us"
.endc
.end
