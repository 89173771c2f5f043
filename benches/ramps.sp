ramps: the whole channel answering log-intensity ramps, acknowledged and counted by aer_rx
.include benches/channel.spice
.include benches/thresholds.spice

.param iph=2n
.param sense = {iph > 10n ? -1 : 1}
.param vddd=1.2

* SUPPLIES
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
xthresholds vref von voff 0 threshold_lines

* STIMULUS
* At 20 nA the ramps go down first, so the photocurrent stays within 20 pA to 20 nA.
vsense sense_level 0 {sense}
vstim logi 0 pwl(0 0 0.3m 0 2.3m {sense} 2.9m {sense} 4.9m 0 5.4m 0)
xchannel logi ack_logic rx_on rx_off vref von voff vddd vdd 0 channel iph={iph} iph_mean={iph}

* RECEIVER AND RESET
* The bench adds its own ack pulses to aer_rx's ack: high for the first 50 us, so the pixel leaves
* power-up in reset, and for 10 us before the second ramp, so each ramp starts from a reset.
* A sine clock has no breakpoints, and tmax = 0.2 us gives each half period its own timepoints, so
* the bridge sees every edge without forcing the solver into tiny steps.
vclock clock 0 sin({vddd/2} {vddd/2} 1meg)
vreset reset_n 0 pwl(0 0 5u 0 5.01u {vddd})
vforce force 0 pwl(0 {vddd} 50u {vddd} 50.01u 0 2.8m 0 2.80001m {vddd} 2.81m {vddd} 2.81001m 0)
* d_cosim cannot step back in time. Every event reaches aer_rx through a bridge with a delay, so the
* analog step that saw an edge is accepted before aer_rx hears of it; a rejected step withdraws the event.
.model to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=50n fall_delay=50n)
.model to_level dac_bridge(out_low=0 out_high={vddd} t_rise=5n t_fall=5n)
.model count_level dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
.model receiver d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/aer_rx.vvp"]
ain [clock reset_n rx_on rx_off] [dclock dreset_n dreq_on_n dreq_off_n] to_logic
arx [dclock dreset_n dreq_on_n dreq_off_n] [dack on7 on6 on5 on4 on3 on2 on1 on0 off7 off6 off5 off4 off3 off2 off1 off0] receiver
aack [dack] [ack_receiver] to_level

* EDGE BREAKPOINTS
* d_cosim cuts a step that spans an aer_rx output by more than its 1 ns delay back to the clock edge,
* and a retry shortened by the truncation-error check can end before the edge Icarus has already run
* (a time reversal). While a request or ack is up, each clock edge therefore sets a breakpoint 0.1 ns
* after it, inside that delay. Idle edges set none, so the clock keeps its long steps.
.model edge_gate d_and(rise_delay=0.1n fall_delay=0.1n)
aidle [dreq_on_n dreq_off_n ~dack] idle edge_gate
aedge [dclock ~idle] edge edge_gate
aedge_level [edge] [edge_level] count_level
redge edge_level 0 1meg

* The bench's own ack pulses join aer_rx's ack on the analog side. Event-driven nodes are low during
* .op, so only an analog level can hold the pixel in reset there and give the floating node its DC path.
bor ack_drive 0 v = max(v(ack_receiver), v(force))
rack ack_drive ack_logic 1k

* EVENT COUNTERS
acount [on0 on1 on2 on3 on4 on5 on6 on7 off0 off1 off2 off3 off4 off5 off6 off7]
+ [c_on0 c_on1 c_on2 c_on3 c_on4 c_on5 c_on6 c_on7 c_off0 c_off1 c_off2 c_off3 c_off4 c_off5 c_off6 c_off7] count_level
bon on_total 0 v = v(c_on0)+2*v(c_on1)+4*v(c_on2)+8*v(c_on3)+16*v(c_on4)+32*v(c_on5)+64*v(c_on6)+128*v(c_on7)
boff off_total 0 v = v(c_off0)+2*v(c_off1)+4*v(c_off2)+8*v(c_off3)+16*v(c_off4)+32*v(c_off5)+64*v(c_off6)+128*v(c_off7)

.save v(vddd) v(sense_level) v(rx_on) v(rx_off) v(on_total) v(off_total) v(logi) v(xchannel.xpixel.vph) v(xchannel.xpixel.vdiff) v(xchannel.req_on_n) v(xchannel.req_off_n) v(xchannel.ack)

.control
tran 1u 5.4m 0 0.2u
* counts at the window edges: after the first reset, ramp starts and ends (+0.2 ms for latency), end
meas tran on_start find v(on_total) at=60u
meas tran on_r1 find v(on_total) at=0.3m
meas tran on_e1 find v(on_total) at=2.5m
meas tran on_r2 find v(on_total) at=2.9m
meas tran on_e2 find v(on_total) at=5.1m
meas tran on_end find v(on_total) at=5.4m
meas tran off_start find v(off_total) at=60u
meas tran off_r1 find v(off_total) at=0.3m
meas tran off_e1 find v(off_total) at=2.5m
meas tran off_r2 find v(off_total) at=2.9m
meas tran off_e2 find v(off_total) at=5.1m
meas tran off_end find v(off_total) at=5.4m
meas tran sense_dc find v(sense_level) at=1u
let rising_first = sense_dc gt 0
let on_first = floor(on_e1 - on_r1 + 0.5)
let on_second = floor(on_e2 - on_r2 + 0.5)
let off_first = floor(off_e1 - off_r1 + 0.5)
let off_second = floor(off_e2 - off_r2 + 0.5)
let on_count = rising_first * on_first + (1 - rising_first) * on_second
let off_count = rising_first * off_second + (1 - rising_first) * off_first
let wrong_count = floor(on_end - on_start + 0.5) + floor(off_end - off_start + 0.5) - on_count - off_count
echo "on_count = $&on_count"
echo "off_count = $&off_count"
echo "wrong_count = $&wrong_count"
meas tran rx_on_max max v(rx_on)
meas tran rx_off_max max v(rx_off)
meas tran logic_supply find v(vddd) at=1u
let rx_peak = rx_on_max
if rx_off_max gt rx_peak
  let rx_peak = rx_off_max
end
let rx_over_pct = 100 * (rx_peak / logic_supply - 1)
echo "rx_over_pct = $&rx_over_pct"
wrdata ramps_wave.txt v(logi) v(xchannel.xpixel.vph) v(xchannel.xpixel.vdiff) v(xchannel.req_on_n) v(xchannel.req_off_n) v(xchannel.ack)
.endc
.end
