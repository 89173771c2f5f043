Design review
=============

The architecture (davpixel-frontend architecture) was reviewed before any design work, and the cases below were worked by hand against it; R2 marks the cases of a second reading, and R3 those of the review of the first landed circuit, R4 those of the review of the drawn and modelled channel, and A those of the review of the array plan.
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
   * - R4-1
     - A pixel at a tenth of a 2 nA mean loses its ON threshold at ss_hot (0.430), because the
       preamplifier's DC gain of 8 sits ahead of C1 with an operating point set for the mean alone.
     - serious
     - Open. A wider DC range of the preamplifier or an AC-coupled preamplifier input is the remedy
       of the array plan, for the intra-scene step.
     - Not built. The intra-scene rows stand in the open items; runs/intrascene.md still gives 0.43 at a tenth of the mean at ss_hot (extracted core, before the array work).
   * - R4-2
     - A few millivolts on a line or rail fire an event: +5 mV on vadc1, +15 mV on vdd or +8 mV on vss
       at one pixel after a reset moves vdiff by 368 to 399 mV (78, 24 and 48 V/V).
     - serious
     - The rails and the shared lines are drawn as straps across the pitch: vdd and vss 3.0 um and the
       vadc lines 2.0 um of TopMetal2, the gate lines 0.3 um of Metal5. The vadc lines stay source
       lines (A-2).
     - line_crosstalk (own rows, every corner, extracted core with the straps' resistance from their widths and the kit's sheet resistance): 22.3 to 31.6 mV (31.6 mV at ff_hot) against 82.5 mV, no request. burst_crosstalk (own rows, every corner): 40.1 to 54.6 mV, no request (see A-5).
   * - R4-3
     - The adaptation cell holds four pixels, because buffer 2 pulls against a fixed 1.5 uA sink, and
       its own current was outside the idle row.
     - serious
     - A pixel-count parameter of the cell sizes both buffers. An OTA drives the gate of the vadc2
       sink, so the sink carries what the pixels return. The idle row adds the cell's current over
       4096 pixels.
     - fanout bench (own rows, every corner): 4096 pixels at a tenth of the mean move a replica output by 0.004 to 0.025 mV against 2 mV; the cell drives every count of the fan-out sweep at the mean, which stops at 16384 pixels, four times the count it is sized for (far beyond, at 262144 pixels and ss_cold, its .op had fallen back). The cell draws 2.15 uA at tt, which adds 0.5 nA a pixel to the idle row (1.383 uA at tt). Loop and buffer phase margins with 35 pF of vadc line and the lumped array: 90 degrees and 83.1 to 83.9 degrees.
   * - R4-4
     - Each event burns 40 pC (74 pC at ff_hot) in the refractory inverter, which the slow refr ramp
       drives through the whole refractory time.
     - serious
     - Every stage on refr, rst and rst_n is starved on its pull-up side by a copy of the vb_refr
       master, an ack inverter raises rst at once, and the refractory time is re-centred with a
       0.6 nA master.
     - event_charge (own row, every corner, extracted core, charge printed per branch): 0.26 to 0.41 pC against 2 pC, before 21.5 to 73.9 pC. Refractory time 5.5 to 5.9 us in the pixel, and 5.3 to 5.7 us on the handshake leaf (own row, 3 to 10 us). Planted fault handshake_limit_full_current (stage 1's limit gated by vss) gives 29 to 103 pC and is caught.
   * - R4-5
     - Bias masters drawn as single long devices do not match their segmented slaves: stage 1 ran at
       322 to 355 nA against 280 nA.
     - major
     - Every master, and every copy in the adaptation cell, is drawn as its slave's series segments.
     - make preamp-op: every branch within 10% of its budget at all four corners (followers 100.6 to 102.2 nA, schematic). Supply bench: 280.6 to 281.6 nA on the vadc lines at every corner (extracted core). DR-4 and the datasheet's bias table are corrected.
   * - R4-6
     - The noise row was labelled as the extracted core, but its bench chains the extracted leaves
       with estimated wires.
     - minor
     - Labelled as the chained extracted leaves in the datasheet and the README.
     - datasheet electrical table: "extracted leaves chained with estimated wires".
   * - R4-7
     - At VthetaR = 0.20 V, seed 11 of the threshold run fell back to a transient op and fired at once.
     - serious
     - The channel benches hold the adaptation cell's boost on through .op and the first 20 us,
       while ack holds the pixel in reset, so .op converges at 10^4 times the loops' current.
     - make threshold-sweep (runs/threshold_sweep.md, extracted core): VthetaR 0.10 to 0.50 V, 30 seeds at tt and ss_hot, no fallback in any of the 310 runs on the array-ready channel, and every run gave both thresholds once the threshold bench ran with a charge tolerance of 0.1 fC instead of ngspice's 10 fC (before, a few runs stopped with 'timestep too small' at a reset edge; see design failures). The .ac bench of the adaptation loops, which needs the boost-off loops, reaches its .op from a boosted one with the hold nodes pinned at DC and moved by one Newton step to their amplifiers' balance; it converges at the four corners on the schematics and on the extracted leaves.
   * - A-1
     - A starved refractory inverter moves the crowbar to the rst_n inverter (46.6 pC at ff_hot).
     - serious
     - Both stages are starved (R4-4). A regenerative stage met the charge row too, but its
       nanosecond rst edge added 12 to 17 mV of reset injection, so it was not taken.
     - event_charge prints the charge of each branch (handshake_rst, handshake_rst_n, handshake_refr, handshake_ackb, each leaf): the largest branches are comparator_on (0.13 to 0.19 pC, the ON comparator's output stage as it fires) and handshake_rst (0.07 to 0.14 pC), against 19.5 to 65.3 pC in the refr inverter before.
   * - A-2
     - In-pixel followers that rebuild the vadc lines cost gain or idle current.
     - major
     - None taken: the vadc lines stay source lines, drawn 2.0 um wide on TopMetal2 (0.26 ohm a pixel).
     - line_crosstalk at every corner (see R4-2); preamp_gain 7.66 to 8.05 (at least 7.0) and idle_current 1.383 uA.
   * - A-3
     - An AC-coupled preamplifier input needs a hold element that no simple device gives.
     - major
     - Open, for the intra-scene step (R4-1). The remedy is not taken yet.
     - Not built.
   * - A-4
     - A lumped neighbour made with m does not scale cap_cmim.
     - serious
     - The neighbours are one simulated pixel whose pin currents current-controlled sources copy at each
       neighbour's place along the lines; the adaptation cell's array load is lumped the same way.
     - line_lumping (own row, every corner): the lumped neighbours against 63 pixel instances, worst 0.35% against 2%.
   * - A-5
     - The burst budget did not match the drawn rails: 0.6 um Metal2 rails moved a quiet pixel's vdiff
       by 102 to 120 mV.
     - serious
     - vdd and vss are 3.0 um TopMetal2 straps, 0.17 ohm a pixel at the typical sheet resistance.
     - burst_crosstalk (own rows, every corner, in the sign-off run): 64 pending requests served one a 0.6 us receiver cycle through the drawn straps (0.12 to 0.22 ohm a pitch), simulated as a served pixel and a never-served twin for each polarity with their pin currents copied at the other 62 places, the served pixel's difference delayed by each place's turn. The quiet pixel's vdiff moves by 40.1 to 54.6 mV (ff_hot) against 82.5 mV, with no request (signoff sim at the four corners, extracted core). Each pending request draws 0.57 to 0.63 uA through its vss pin and moves vss at mid-span by 36 to 69 uV; the figure comes from the undecoupled bias lines (vg_pr moves by up to 4.1 mV under the light step and the acks). Serving each half of the row at once gave 147 mV at tt and is no bound. The 65-instance bench it replaces took over 20 minutes a corner and gave no figure.
   * - A-6
     - Boost released early leaves the pA loops unsettled far beyond startup_settle, and the pixel fires.
     - major
     - Boost is specified for 20 ms after vdd rises.
     - startup bench, 20 ms of boost: settled within 5.2 ms. No bench releases it early.
