Design review
=============

The architecture (davpixel-frontend architecture) was reviewed before any design work, and the cases below were worked by hand against it; R2 marks the cases of a second reading, and R3 those of the review of the first landed circuit.
Each row names the test or run that now covers the case and what that run gave. Figures name their
run and say whether they come from the schematic, the extracted layout or the model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result now
   * - DR-1
     - Clamp amplifier noise above the loop bandwidth: at 200 pA and 70 C, a clamp gain of 21 with
       10 fF at vph gives 0.053 to 0.062 rms against the 0.04 limit.
     - serious
     - Clamp gain 5 to 10 with a deliberate capacitor at vph.
     - noise bench at 200 pA, 70 C, schematic: 0.0147 (tt), 0.0145 (ss_hot), 0.0149 (ff_hot), under the limit and the stretch. The clamp gain is 6.3 to 6.4 with 60 fF at vph (own row clamp_gain, 5 to 10). The clamp's own share is 0.0045 at tt, below the 0.028 of the architecture's noise budget, because the differencing stage's bandwidth limits it; per-device shares are printed.
   * - DR-2
     - With the reset switch open the floating node has no DC path, so .op rails the differencing
       amplifier and the noise figure means nothing.
     - serious
     - The noise and hold-state decks hold the switch as a very large resistance from a DC level made
       by a diode-connected copy of the switch; every transient holds ack high for its first 50 us.
     - noise and differencing_loop benches print vdiff - vref from .op (33 to 39 mV) and the high-pass corner (0.011 to 0.22 Hz) at every corner they run, as own rows. A diode-connected copy of the switch could not hold both at 70 C (see design failures), so the anchor is a replica of the switch whose gate a bench servo sets for a 35 mV drop. All transient benches hold ack high for 50 us.
   * - DR-3
     - An adaptation loop slow enough for a 0.1 Hz corner cannot travel from power-up within a short
       boost, and a settled value read from the last sample hides it.
     - serious
     - Boost of at least 10^4, integrators returned to the rail that minimises travel, final values
       from .op of the same netlist.
     - startup bench: boost raises the amplifier tails about 4x10^4 times, integrators return to vdd, final values from .op of the same netlist. Settling 3.3 to 5.1 ms at the four corners, within 2.8 mV at the end of boost; adaptation_loop corners 0.038 to 0.059 Hz, K about 3.4 V/V.
   * - DR-4
     - A follower whose VSG moves one for one with vdd carries 3 uA at tt, so the idle current reaches
       4.6 uA.
     - serious
     - No bias current absorbs the supply range. The stage currents enter and leave through the vadc
       lines, which move with vdd, process and mean light.
     - the stage currents are set by diode masters of the loads' own type (vref1, vref2) and enter and leave through vadc1 and vadc2, which move from 1.78 to 2.35 V and 0.83 to 0.96 V over corners. Each master is drawn as its slave's series segments (R4-5). `make preamp-op` prints every branch within 10% of its budget at all four corners (followers 100.6 to 102.2 nA, stages 280 nA, schematic); in the channel the supply bench reads 280.6 to 281.2 nA on vadc1 and 281.5 to 281.6 nA on vadc2 at the four corners (extracted core). An earlier version of this row claimed 2% while the single long masters gave stage 1 339 nA at tt.
   * - DR-5
     - A +1.0 ramp from 20 nA exceeds a 50 nA clamp load, the clamp cuts off and the run diverges.
     - serious
     - The 20 nA ramp goes down first, and the clamp load carries about 100 nA.
     - ramps bench at 20 nA goes down first at every corner (4 to 6 events, none wrong); the clamp load carries about 100 nA at 20 nA. vph_sweep from 20 pA to 60 nA: slope within 1.4 to 3.2% of UT up to 20 nA (own row vph_slope, at most 5%).
   * - DR-6
     - A pixel at 200 pA under a 2 nA mean loses stage-2 gain and A_T falls to about 43.
     - serious
     - Project row at a third and three times the mean, preamp floor of 7.0 at every corner, drivers
       in strong inversion.
     - gain bench with the mean at 2 nA and the pixel at 0.67 nA and 6 nA: 57.6 V/V worst (ss_hot, 6 nA), against the own row gain_intrascene (50 V/V at tt). preamp_gain 8.0 to 8.2 at every corner (own row, at least 7.0). The 30-seed threshold run at ss_cold is not run yet and stands in the open items.
   * - DR-7
     - A 100 ms start-up run with the receiver clocked at 1 MHz costs 25 to 40 CPU-minutes.
     - serious
     - The start-up bench acknowledges through an unclocked transistor loop-back.
     - startup bench uses loopback_ack with no clock: 28 s of wall time at ss_hot. The clocked ramps bench takes 4 to 10 minutes a run after the clock was moved to a sine with a step limit (see design failures).
   * - R2-1
     - Request lines idle at vdd (up to 3.6 V) and would drive the thin-oxide inputs of aer_rx,
       which runs from vddd (1.08 to 1.32 V). No bench sees a voltage at a digital input.
     - serious
     - A receiver of hv transistors supplied from vddd sits between each request line and aer_rx
       (req_receiver), as transistors in the ramp benches.
     - ramps bench: aer_rx sees the receiver outputs, which stay within 1 to 4% of vddd at every corner (own row request_logic_level, at most 10%). The port table in the README states the levels.
   * - R2-2
     - Only the five leaves would be extracted, so coupling from the capacitor array over the other
       leaves to the floating node (0.6 fF from rst moves the OFF threshold by 0.057) appears in no
       netlist.
     - serious
     - The assembled core gets its own analog configuration with DRC, LVS and flat extraction with
       coupling, and the gain, threshold and latency rows run on it.
     - signoff/pixel.toml: zero DRC errors, LVS match, flat extraction and the core's gain at 2 nA. In signoff/davpixel.toml the pixel is listed with its layout, so every bench that instantiates it (ramps, gain, threshold, agreement, latency, supply, start-up, reset_kick) simulates the flat extraction. The sign-off run of 2026-12-20 on it: gain 62.4 to 65.4 V/V, thresholds 0.176 to 0.235, latency 2.39 to 2.77 us. The extracted coupling onto the floating node is 0.019 fF from rst, 0.49 fF from vdiff and 3.0 fF from vo.
   * - R2-3
     - The vadc lines carry the preamp stage current, but sub-picoampere feedback amplifiers would
       drive them directly, so the loops could not hold them.
     - serious
     - A transistor buffer after each integrator drives its vadc line, and the pixel's share of the
       vadc1 current counts in the idle supply row.
     - the adaptation cell drives each vadc line through a transistor buffer (a PMOS pass device after an NMOS-pair stage, 300 to 650 ohm at 1 kHz), costing the pixel 0.2% of preamp gain at 1 kHz. The supply bench adds the pixel's vadc1 current (0.28 uA) to its vdd pin current.
   * - R3-1
     - Every ramps run started from ngspice's transient-op fallback, because the forced ack reached
       the pixel only through an event-driven OR that is low during .op, so the floating node had
       no DC path.
     - serious
     - The bench's own ack pulses join aer_rx's ack on the analog side (a behavioural maximum of
       the two levels), so ack is high through .op. The start-up transient starts with uic from
       every node at 0 V, so it has no first point to fall back on.
     - sign-off run of 2026-12-20 (extracted core): no fallback note for ramps at any corner or photocurrent. Ramps give 4 to 6 events each way with none wrong at every corner. The start-up bench's note, from the transient's first point at the sources' dc values, is gone too. Its transient starts with uic, but until the array work the adaptation cell's .nodeset set the first state of its hold nodes and vadc lines; the cell's hint is now off in that bench, so every node starts at 0 V.
   * - R3-2
     - The floating node is on the Metal5 bottom plates, so any wire under the array couples onto
       it. At ff_hot 1 fF from rst moves vdiff by 180 mV, and the OFF threshold leaves its range
       at about 0.5 fF.
     - serious
     - The inner 3 x 3 units share one Metal5 plate (the floating node), a grounded Metal4 plane
       lies under the whole array, and only the floating node's own stack to the switch and the
       input device passes through a hole in it. The dummy ring has a Metal5 ring of its own, tied
       to vss, so it adds nothing to the floating node.
     - extracted core: 0.019 fF from rst to the floating node, 0.49 fF from vdiff (beside C2) and 3.0 fF from vo (beside C1). Thresholds on the extracted core 0.180 to 0.235 (ON) and 0.176 to 0.229 (OFF) at the four corners, sign-off run of 2026-12-20.
   * - R3-3
     - Charge that rst, refr or ack couple onto pd at 20 pA decays over about 35 us and is stored
       by the reset, so about 0.07 fF from rst to pd makes every reset trigger the next event.
     - serious
     - pd stays inside the photoreceptor, at the core's edge away from the handshake. rst leaves
       the handshake on the far side and climbs the left edge of the core.
     - reset_kick bench (own rows, every corner, extracted core): largest excursion 0.0020 to 0.0029 in log contrast against 0.05, no request. The extraction gives no capacitance from rst to pd and 0.013 fF from vdiff, whose route passes above the photoreceptor. The planted layout fault rst_beside_pd (rst routed along pd, DRC and LVS clean) gives 0.18 and one request at tt, and the fault check catches it at every corner.
   * - R3-4
     - A pixel far from the mean photocurrent loses preamplifier gain: at 20 pA under a 2 nA mean
       the ramps gave no event, and 20 nA under a 0.2 nA mean gave 26 V/V.
     - major
     - None in the circuit yet (the source paper's global adaptation is the remedy). The range is
       recorded and stated.
     - make intrascene (runs/intrascene.md, extracted core): both thresholds stay within 0.12 to 0.32 from a pixel-to-mean ratio of 1/33 to 10 at tt and of 1/3 to 10 at ss_hot. Beyond that a dark pixel gives no event or an ON threshold up to 0.43, and a pixel 30 or 100 times brighter than a 200 pA mean gives 0.37 to 0.54. The README states the range.
   * - R3-5
     - The start-up bench held the pixel in reset through a bench transistor on req_on_n, a duty
       that the pixel's ports did not state.
     - minor
     - The periphery's duty is stated in the port table (ack held high while boost is on). The
       bench drives it through ack, as a third input of its loop-back gate.
     - startup bench, extracted core: settling 4.8 to 6.4 ms at the four corners, no request held. Those runs were not the cold start that they were said to be, because uic took the adaptation cell's .nodeset as the first state of its hold nodes and vadc lines; the bench now switches that hint off, and the array runs start with every node at 0 V (settling 3.8 to 5.2 ms, schematic cell). One run at ss_cold without the hold is described under design failures.
   * - R3-6
     - The differencing amplifier had an eighth transistor, the triode nulling resistor.
     - minor
     - Dropped. A shorter mirror, a stronger output device and a 140 fF Miller capacitor meet
       both peaking rows with the seven transistors alone.
     - differencing_reset_peaking 0.51 to 0.73 dB on the extracted differencing leaf (0.17 to 0.26 dB on the schematic), hold peaking under 0.001 dB, at every corner.
   * - R3-7
     - signoff/pending said that the 30-seed threshold run at ss_cold was not made, while the
       README quoted a figure from it.
     - minor
     - The run is made and recorded, and the open item is gone.
     - make threshold-cold (runs/threshold_cold.md, extracted core): sigma 0.0074 (ON) and 0.0067 (OFF) over 30 seeds at ss_cold.

