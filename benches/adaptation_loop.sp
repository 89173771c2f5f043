adaptation_loop: closed-loop response of both adaptation loops in the replica at 2 nA
.include benches/photodiode.spice
.include benches/periphery.spice
.include benches/bias_frontend.spice
.include benches/bias_adaptation.spice
.include cells/adaptation.spice

* The pA-level amplifiers need more Newton steps and a gmin stepping that ends far below their own
* conductances, or .op falls back to a transient op.
.options itl1=500 gmin=1e-18

.param iph_mean=2n

vsupply vdd 0 {vdd}
vmean mean 0 0
xmean_photodiode pdm mean 0 photodiode iph={iph_mean}
xbias_frontend vg_pr vb_pr vb_sf vref1_bias vref2_bias vdd 0 bias_frontend
xbias_adaptation vb_fb vdd 0 bias_adaptation
vboost boost 0 0

* STIMULUS
* A small signal in series with each reference. The loop answers with a low-pass whose -3 dB point is
* its unity loop gain, and any peaking shows the phase margin. The replica output follows its
* reference, T/(1 + T), so the loop gain itself is T = H/(1 - H).
vstep1 vref1 vref1_bias dc 0 ac 1
vstep2 vref2 vref2_bias dc 0 ac 0
xadaptation pdm vg_pr vb_pr vb_sf vref1 vref2 vb_fb boost vadc1 vadc2 vdd 0 adaptation

.control
op
let vadc1_v = v(vadc1)
let vadc2_v = v(vadc2)
let error1_mv = (v(xadaptation.vo1) - v(vref1)) * 1000
let error2_mv = (v(xadaptation.vo) - v(vref2)) * 1000
echo "vadc1_v = $&vadc1_v"
echo "vadc2_v = $&vadc2_v"
echo "error1_mv = $&error1_mv"
echo "error2_mv = $&error2_mv"

* A loop whose replica output is far from its reference at .op (a rail, or a reversed amplifier) has
* no corner to measure, so both figures are set to fail and the .ac is skipped.
let settled = (abs(error1_mv) lt 50) * (abs(error2_mv) lt 50)
if settled eq 0
  echo "a loop did not settle at .op, so its corner, peaking and phase margins are void"
  echo "corner_hz = 1e3"
  echo "peaking_db = 1e3"
  echo "phase_margin1_deg = 0"
  echo "phase_margin2_deg = 0"
else

  * LOOP 1
  ac dec 20 1e-4 1e3
  let response1 = db(v(xadaptation.vo1))
  let flat1 = response1[0]
  let edge1 = flat1 - 3.0103
  meas ac corner1_hz when response1 = edge1 fall=1
  meas ac top1 max response1
  let peaking1_db = top1 - flat1
  let loop1_gain = v(xadaptation.vo1) / (1 - v(xadaptation.vo1))
  let loop1_mag = mag(loop1_gain)
  let loop1_phase = 180 / pi * cph(loop1_gain)
  meas ac unity1_hz when loop1_mag=1 fall=1
  meas ac unity1_phase find loop1_phase at=unity1_hz
  let margin1_deg = 180 + unity1_phase
  * Variables outlive the plot, which the next analysis replaces.
  set corner1 = $&corner1_hz
  set peaking1 = $&peaking1_db
  set margin1 = $&margin1_deg
  let k1_curve = mag(v(xadaptation.vo1) / v(vadc1))
  let buffer1_curve = mag(v(vadc1) / v(xadaptation.hold1))
  meas ac k1 find k1_curve at=10
  meas ac buffer1 find buffer1_curve at=10
  set k1 = $&k1
  set buffer1 = $&buffer1

  * LOOP 2
  alter vstep1 ac = 0
  alter vstep2 ac = 1
  ac dec 20 1e-4 1e3
  let response2 = db(v(xadaptation.vo))
  let flat2 = response2[0]
  let edge2 = flat2 - 3.0103
  meas ac corner2_hz when response2 = edge2 fall=1
  meas ac top2 max response2
  let peaking2_db = top2 - flat2
  let loop2_gain = v(xadaptation.vo) / (1 - v(xadaptation.vo))
  let loop2_mag = mag(loop2_gain)
  let loop2_phase = 180 / pi * cph(loop2_gain)
  meas ac unity2_hz when loop2_mag=1 fall=1
  meas ac unity2_phase find loop2_phase at=unity2_hz
  let margin2_deg = 180 + unity2_phase
  let k2_curve = mag(v(xadaptation.vo) / v(vadc2))
  let buffer2_curve = mag(v(vadc2) / v(xadaptation.hold2))
  let k2_sense_curve = mag(v(xadaptation.sense2) / v(vadc2))
  meas ac k2 find k2_curve at=10
  meas ac k2_sense find k2_sense_curve at=10
  meas ac buffer2 find buffer2_curve at=10

  * WORSE OF THE TWO
  let corner1_hz = $corner1
  let peaking1_db = $peaking1
  let margin1_deg = $margin1
  let k1 = $k1
  let buffer1 = $buffer1
  let corner_hz = corner1_hz
  if corner2_hz gt corner1_hz
    let corner_hz = corner2_hz
  end
  let peaking_db = peaking1_db
  if peaking2_db gt peaking1_db
    let peaking_db = peaking2_db
  end
  * The largest response is never below the first point, so a tiny negative value is interpolation in
  * meas; the peaking is then zero.
  if peaking_db lt 0
    let peaking_db = 0
  end
  echo "corner1_hz = $&corner1_hz"
  echo "corner2_hz = $&corner2_hz"
  echo "peaking1_db = $&peaking1_db"
  echo "peaking2_db = $&peaking2_db"
  echo "phase_margin1_deg = $&margin1_deg"
  echo "phase_margin2_deg = $&margin2_deg"
  echo "k1 = $&k1"
  echo "k2 = $&k2"
  echo "k2_sensed = $&k2_sense"
  echo "buffer1_gain = $&buffer1"
  echo "buffer2_gain = $&buffer2"
  echo "corner_hz = $&corner_hz"
  echo "peaking_db = $&peaking_db"
end
.endc
.end
