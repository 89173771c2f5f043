adaptation_loop: closed-loop response of both adaptation loops and loop gain of both buffers at 2 nA
.include benches/photodiode.spice
.include benches/periphery.spice
.include benches/bias_frontend.spice
.include benches/bias_adaptation.spice
.include benches/array_load.spice
.include cells/adaptation.spice

.param iph_mean=2n
.param copies=4096
.param ratio=1
.param line=35p

vsupply vdd 0 {vdd}
vmean mean 0 0
xmean_photodiode pdm mean 0 photodiode iph={iph_mean}
xbias_frontend vg_pr vb_pr vb_sf vref1_bias vref2_bias vdd 0 bias_frontend
xbias_adaptation vb_fb vdd 0 bias_adaptation
venable boost_enable 0 {vdd}
xboost boost boost_enable vdd 0 boost_driver

* BIAS LINES AT DC
* In the gmin stepping of .op the array's copies multiply the shunt on the lumped pixel's gate pins by
* 4095, which drags vg_pr, vb_pr and vb_sf far from their masters' values. An unloaded twin of the
* masters holds each line through an inductor, a short at DC and open in every .ac, so the lines'
* impedance is still that of the real masters.
xbias_twin twin_vg_pr twin_vb_pr twin_vb_sf twin_vref1 twin_vref2 vdd 0 bias_frontend
etwin_vg_pr twin_drive_vg_pr 0 twin_vg_pr 0 1
ltwin_vg_pr twin_drive_vg_pr vg_pr 1e30
etwin_vb_pr twin_drive_vb_pr 0 twin_vb_pr 0 1
ltwin_vb_pr twin_drive_vb_pr vb_pr 1e30
etwin_vb_sf twin_drive_vb_sf 0 twin_vb_sf 0 1
ltwin_vb_sf twin_drive_vb_sf vb_sf 1e30

* STIMULUS
* A small signal in series with each reference. The loop answers with a low-pass whose -3 dB point is
* its unity loop gain, and any peaking shows the phase margin. The replica output follows its
* reference, T/(1 + T), so the loop gain itself is T = H/(1 - H).
vstep1 vref1 vref1_bias dc 0 ac 1
vstep2 vref2 vref2_bias dc 0 ac 0
xadaptation pdm vg_pr vb_pr vb_sf vref1 vref2 vb_fb boost vadc1 vadc2 vdd 0 adaptation

* PIXEL LOAD AND LINES
* Each buffer's loop is broken at the cell's zero-volt probe between vadc and the follower's gate, a
* gate whose impedance is far above the line's, so one voltage injection gives the loop gain. The
* current sources measure the line impedance that the pixels see.
xarray vg_pr vb_pr vb_sf vadc1 vadc2 vdd 0 array_load copies={copies} iph={iph_mean*ratio} cline={line}
iline1 0 vadc1 dc 0 ac 0
iline2 0 vadc2 dc 0 ac 0

* HOLD PINS
* With boost off, each hold node is set by a sub-pA amplifier alone, and Newton cannot settle it. Each
* hold node is therefore held at DC through an inductor (1e30 H is 6e26 ohm at 0.1 mHz, against 3e13
* ohm of the 60 pF integrator), from a source, a trim source for the correction and a resistor that is
* opened for the boosted .op. The pins reach the hold nodes by their flattened names.
vpin1 pin1 0 0
vtrim1 trim1 pin1 0
rpin1 trim1 choke1 1e30
lpin1 choke1 xadaptation.hold1 1e30
vpin2 pin2 0 0
vtrim2 trim2 pin2 0
rpin2 trim2 choke2 1e30
lpin2 choke2 xadaptation.hold2 1e30

.control
* LOADS
* The array at the mean, at a tenth of it (the most current) and at ten times it (the least), with
* the lines' capacitance, and then one pixel without lines, as in the channel benches.
let load_copies = vector(4)
let load_ratios = vector(4)
let load_lines = vector(4)
let load_copies[0] = 4096
let load_copies[1] = 4096
let load_copies[2] = 4096
let load_copies[3] = 1
let load_ratios[0] = 1
let load_ratios[1] = 0.1
let load_ratios[2] = 10
let load_ratios[3] = 1
let load_lines[0] = 35e-12
let load_lines[1] = 35e-12
let load_lines[2] = 35e-12
let load_lines[3] = 0
set corner_worst = 0
set peaking_worst = 0
set margin1_worst = 180
set margin2_worst = 180
set buffer_margin1_worst = 180
set buffer_margin2_worst = 180
set buffer_peaking_worst = 0
set void = 0
let index = 0
repeat 4
  * Once a load has voided the figures the rest are not run. In a broken circuit a later .op can fail
  * outright, and that ngspice error would void the run instead of the failing figures.
  if $void eq 1
    break
  end
  let count = load_copies[index]
  let ratio_now = load_ratios[index]
  let line_now = load_lines[index]
  alterparam copies = $&count
  alterparam ratio = $&ratio_now
  alterparam line = $&line_now
  reset

  * BOOSTED OPERATING POINT
  * With boost on, every node of the amplifiers carries nA, so .op converges, and the hold nodes sit
  * within 3 mV of their boost-off values.
  op
  set hold1 = $&v(xadaptation.hold1)
  set hold2 = $&v(xadaptation.hold2)

  * BOOST OFF, HOLD NODES PINNED
  * One Newton step from the pins' residual currents and their slopes against a 2 mV trim puts each
  * hold node where its own amplifier balances it. A negative slope is a loop with the wrong sign, and
  * a step over 20 mV leaves the amplifiers' linear range.
  alter venable dc = 0
  alter vpin1 dc = $hold1
  alter vpin2 dc = $hold2
  alter rpin1 = 1
  alter rpin2 = 1
  op
  let residual1 = i(lpin1)
  let residual2 = i(lpin2)
  set residual1 = $&residual1
  set residual2 = $&residual2
  alter vtrim1 dc = 2e-3
  op
  let slope11 = (i(lpin1) - ($residual1)) / 2e-3
  let slope21 = (i(lpin2) - ($residual2)) / 2e-3
  set slope11 = $&slope11
  set slope21 = $&slope21
  alter vtrim1 dc = 0
  alter vtrim2 dc = 2e-3
  op
  let slope12 = (i(lpin1) - ($residual1)) / 2e-3
  let slope22 = (i(lpin2) - ($residual2)) / 2e-3
  let determinant = ($slope11) * slope22 - slope12 * ($slope21)
  let trim1 = (slope12 * ($residual2) - slope22 * ($residual1)) / determinant
  let trim2 = (($slope21) * ($residual1) - ($slope11) * ($residual2)) / determinant
  let steady = ($slope11 gt 0) * (slope22 gt 0) * (abs(trim1) lt 20e-3) * (abs(trim2) lt 20e-3)
  set slope22 = $&slope22
  set trim1 = $&trim1
  set trim2 = $&trim2
  set steady = $&steady
  if $steady eq 1
    alter vtrim1 dc = $trim1
    alter vtrim2 dc = $trim2
    op
  end

  * A hold node left more than 1 mV from balance is held by its pin and not by its loop, as with a
  * loop at a rail or an amplifier out of current.
  let balance1_mv = i(lpin1) / ($slope11) * 1000
  let balance2_mv = i(lpin2) / ($slope22) * 1000
  let shift1_mv = (v(xadaptation.hold1) - $hold1) * 1000
  let shift2_mv = (v(xadaptation.hold2) - $hold2) * 1000
  let vadc1_v = v(vadc1)
  let vadc2_v = v(vadc2)
  let error1_mv = (v(xadaptation.vo1) - v(vref1)) * 1000
  let error2_mv = (v(xadaptation.vo) - v(vref2)) * 1000
  echo "load $&count pixels at $&ratio_now of the mean: vadc1_v $&vadc1_v vadc2_v $&vadc2_v error1_mv $&error1_mv error2_mv $&error2_mv"
  echo "load $&count pixels at $&ratio_now of the mean: hold shift from boost on $&shift1_mv and $&shift2_mv mV, left from balance $&balance1_mv and $&balance2_mv mV"
  * The twin must hold the bias lines without current, or it would hide a load on them from .op.
  let twin_na = 1e9 * abs(i(ltwin_vg_pr))
  if 1e9 * abs(i(ltwin_vb_pr)) gt twin_na
    let twin_na = 1e9 * abs(i(ltwin_vb_pr))
  end
  if 1e9 * abs(i(ltwin_vb_sf)) gt twin_na
    let twin_na = 1e9 * abs(i(ltwin_vb_sf))
  end
  echo "load $&count pixels at $&ratio_now of the mean: the twin holds the bias lines with $&twin_na nA"
  if index eq 0
    echo "vadc1_v = $&vadc1_v"
    echo "vadc2_v = $&vadc2_v"
    echo "error1_mv = $&error1_mv"
    echo "error2_mv = $&error2_mv"
    echo "hold1_shift_mv = $&shift1_mv"
    echo "hold2_shift_mv = $&shift2_mv"
  end

  * A loop whose replica output is far from its reference (a rail, or a reversed amplifier), or whose
  * hold node is not held by its own amplifier, has no corner to measure, so every figure is set to
  * fail and the .ac is skipped.
  let settled = (abs(error1_mv) lt 50) * (abs(error2_mv) lt 50) * $steady
  let settled = settled * (abs(balance1_mv) lt 1) * (abs(balance2_mv) lt 1)
  let settled = settled * (twin_na lt 1)
  if settled eq 0
    echo "a loop did not settle at .op with this load, so its corner, peaking and phase margins are void"
    set void = 1
  else

    * LOOP 1
    alter vstep1 ac = 1
    alter vstep2 ac = 0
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
    let k1_curve = mag(v(xadaptation.vo1) / v(vadc1))
    meas ac k1 find k1_curve at=10
    * Variables outlive the plot, which the next analysis replaces.
    set corner1 = $&corner1_hz
    set peaking1 = $&peaking1_db
    set margin1 = $&margin1_deg
    set k1 = $&k1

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
    let k2_sense_curve = mag(v(xadaptation.sense2) / v(vadc2))
    meas ac k2 find k2_curve at=10
    meas ac k2_sense find k2_sense_curve at=10
    set corner2 = $&corner2_hz
    set peaking2 = $&peaking2_db
    set margin2 = $&margin2_deg
    set k2 = $&k2
    set k2_sense = $&k2_sense

    * BUFFER 1
    * The loop's phase swings where the bias lines, loaded by the array's gates, resonate, and cph
    * can slip by a turn, so the margin comes from ph() with a lag past 180 degrees unwrapped by hand.
    alter vstep2 ac = 0
    alter @v.xadaptation.vprobe1[acmag] = 1
    ac dec 20 10 1e9
    let buffer1_loop = -v(vadc1) / v(xadaptation.tap1)
    let buffer1_mag = mag(buffer1_loop)
    let buffer1_phase = 180 / pi * ph(buffer1_loop)
    meas ac buffer1_unity_hz when buffer1_mag=1 fall=1
    meas ac buffer1_unity_phase find buffer1_phase at=buffer1_unity_hz
    let buffer1_lag = buffer1_unity_phase
    if buffer1_lag gt 0
      let buffer1_lag = buffer1_lag - 360
    end
    let buffer1_margin_deg = 180 + buffer1_lag
    let buffer1_closed = db(buffer1_loop / (1 + buffer1_loop))
    meas ac buffer1_top max buffer1_closed
    let buffer1_peaking_db = buffer1_top - buffer1_closed[0]
    set buffer1_unity = $&buffer1_unity_hz
    set buffer1_margin = $&buffer1_margin_deg
    set buffer1_peaking = $&buffer1_peaking_db

    * BUFFER 2
    alter @v.xadaptation.vprobe1[acmag] = 0
    alter @v.xadaptation.vprobe2[acmag] = 1
    ac dec 20 10 1e9
    let buffer2_loop = -v(vadc2) / v(xadaptation.tap2)
    let buffer2_mag = mag(buffer2_loop)
    let buffer2_phase = 180 / pi * ph(buffer2_loop)
    meas ac buffer2_unity_hz when buffer2_mag=1 fall=1
    meas ac buffer2_unity_phase find buffer2_phase at=buffer2_unity_hz
    let buffer2_lag = buffer2_unity_phase
    if buffer2_lag gt 0
      let buffer2_lag = buffer2_lag - 360
    end
    let buffer2_margin_deg = 180 + buffer2_lag
    let buffer2_closed = db(buffer2_loop / (1 + buffer2_loop))
    meas ac buffer2_top max buffer2_closed
    let buffer2_peaking_db = buffer2_top - buffer2_closed[0]
    set buffer2_unity = $&buffer2_unity_hz
    set buffer2_margin = $&buffer2_margin_deg
    set buffer2_peaking = $&buffer2_peaking_db

    * LINE IMPEDANCE
    alter @v.xadaptation.vprobe2[acmag] = 0
    alter iline1 ac = 1
    ac lin 1 1e3 1e3
    let line1_ohm = mag(v(vadc1))
    set line1 = $&line1_ohm
    alter iline1 ac = 0
    alter iline2 ac = 1
    ac lin 1 1e3 1e3
    let line2_ohm = mag(v(vadc2))
    alter iline2 ac = 0

    echo "load $&count pixels at $&ratio_now of the mean: corner1_hz $corner1 corner2_hz $corner2 peaking1_db $peaking1 peaking2_db $peaking2 margin1_deg $margin1 margin2_deg $margin2"
    echo "load $&count pixels at $&ratio_now of the mean: buffer1 unity_hz $buffer1_unity margin_deg $buffer1_margin peaking_db $buffer1_peaking, buffer2 unity_hz $buffer2_unity margin_deg $buffer2_margin peaking_db $buffer2_peaking"
    echo "load $&count pixels at $&ratio_now of the mean: line impedance at 1 kHz vadc1 $line1 ohm, vadc2 $&line2_ohm ohm"
    if index eq 0
      echo "k1 = $k1"
      echo "k2 = $k2"
      echo "k2_sensed = $k2_sense"
      echo "vadc1_ohm_1khz = $line1"
      echo "vadc2_ohm_1khz = $&line2_ohm"
    end

    * WORST OVER THE LOADS
    let worst = $corner_worst
    if $corner1 gt worst
      let worst = $corner1
    end
    if $corner2 gt worst
      let worst = $corner2
    end
    set corner_worst = $&worst
    let worst = $peaking_worst
    if $peaking1 gt worst
      let worst = $peaking1
    end
    if $peaking2 gt worst
      let worst = $peaking2
    end
    set peaking_worst = $&worst
    let worst = $margin1_worst
    if $margin1 lt worst
      let worst = $margin1
    end
    set margin1_worst = $&worst
    let worst = $margin2_worst
    if $margin2 lt worst
      let worst = $margin2
    end
    set margin2_worst = $&worst
    let worst = $buffer_margin1_worst
    if $buffer1_margin lt worst
      let worst = $buffer1_margin
    end
    set buffer_margin1_worst = $&worst
    let worst = $buffer_margin2_worst
    if $buffer2_margin lt worst
      let worst = $buffer2_margin
    end
    set buffer_margin2_worst = $&worst
    let worst = $buffer_peaking_worst
    if $buffer1_peaking gt worst
      let worst = $buffer1_peaking
    end
    if $buffer2_peaking gt worst
      let worst = $buffer2_peaking
    end
    set buffer_peaking_worst = $&worst
  end
  let index = index + 1
end

* FIGURES
* The largest response is never below the first point, so a tiny negative peaking is interpolation in
* meas; the peaking is then zero.
if $void eq 1
  echo "corner_hz = 1e3"
  echo "peaking_db = 1e3"
  echo "phase_margin1_deg = 0"
  echo "phase_margin2_deg = 0"
  echo "buffer1_phase_margin_deg = 0"
  echo "buffer2_phase_margin_deg = 0"
  echo "buffer_peaking_db = 1e3"
else
  let peaking_db = $peaking_worst
  if peaking_db lt 0
    let peaking_db = 0
  end
  let buffer_peaking_db = $buffer_peaking_worst
  if buffer_peaking_db lt 0
    let buffer_peaking_db = 0
  end
  echo "corner_hz = $corner_worst"
  echo "peaking_db = $&peaking_db"
  echo "phase_margin1_deg = $margin1_worst"
  echo "phase_margin2_deg = $margin2_worst"
  echo "buffer1_phase_margin_deg = $buffer_margin1_worst"
  echo "buffer2_phase_margin_deg = $buffer_margin2_worst"
  echo "buffer_peaking_db = $&buffer_peaking_db"
end
.endc
.end
