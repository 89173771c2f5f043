noise_shares: the noise of each device of the chain at 200 pA, on the schematic
.include benches/noise_chain.spice

* Device names exist only in the schematic, so this deck runs with signoff sim --schematic (make
* noise-shares). The photodiode is a bench element and keeps its name on any netlist.
.control
op
ac dec 20 1m 10meg
let gain = mag(v(vdiff))
meas ac midband_gain find gain at=100
set midband = "$&midband_gain"
noise v(vdiff) vlogi dec 20 1 1meg 1000
let noise_rms = onoise_total / $midband
echo "noise_rms = $&noise_rms"

* CONTRIBUTIONS
* Each device's channel, induced-gate and flicker parts, in log-intensity units. PSP lists two
* flicker vectors per device, and the name picks the one that carries the value.
let noise_photodiode = onoise_total_r.xphotodiode.rshot_thermal / $midband
echo "noise_photodiode = $&noise_photodiode"
let listed = noise_photodiode^2
foreach generator n.xphoto.xfb.nsg13_hv_pmos n.xphoto.xclamp.nsg13_hv_nmos n.xphoto.xload_a.nsg13_hv_pmos n.xphoto.xload_b.nsg13_hv_pmos n.xpreamp.xfollower1.nsg13_hv_nmos n.xpreamp.xsink1_a.nsg13_hv_nmos n.xpreamp.xsink1_b.nsg13_hv_nmos n.xpreamp.xdriver1.nsg13_hv_pmos n.xpreamp.xload1_a.nsg13_hv_nmos n.xpreamp.xload1_b.nsg13_hv_nmos n.xpreamp.xload1_c.nsg13_hv_nmos n.xpreamp.xload1_d.nsg13_hv_nmos n.xdiff.xm1.nsg13_hv_nmos n.xdiff.xm2.nsg13_hv_nmos n.xbias_frontend.xload.nsg13_hv_pmos n.xbias_frontend.xsf.xmaster.nsg13_hv_nmos
  let share = sqrt(onoise_total_{$generator}_idid^2 + onoise_total_{$generator}_igig^2 + onoise_total_{$generator}_flicker^2) / $midband
  let listed = listed + share^2
  echo "share of $generator: $&share"
end

* REMAINDER
* Every device not listed above, the adaptation cell among them.
let noise_other = sqrt(abs((onoise_total / $midband)^2 - listed))
echo "noise_other = $&noise_other"
.endc
.end
