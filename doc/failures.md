# Design failures

Each entry gives what failed, its cause and its fix. Attempts at a limit that is still missed are recorded under that limit.

## Bench models

- The shot-noise resistor of the photodiode model gave no noise in .noise. Its value used `temper`, which makes ngspice treat it as a behavioural resistor, and those are noiseless. The value is now fixed at 27 C and follows the absolute temperature through tc1 = 1/300.15, so 4kT/R stays 2qI at every temperature (checked at 0, 27 and 70 C against 2qI for 200 pA).

## Photoreceptor

- A feedback transistor of 4u/2u gave a slope error of 11% at 20 nA, because its inversion coefficient was too high. Its W/L was raised to 10.
- A feedback transistor of 20u/1u gave a slope error of 14% at 20 pA at ff_hot, because its drain leakage grows with width. 5u/0.5u with two fingers gives 3.2%.
- A load gated by vb_pr (a current source) gives a clamp gain near 35, because the hv devices have gm/gds of about 45 (NMOS) and 200 (PMOS) at 100 nA. The load is now a diode-connected PMOS in strong inversion, so the gain is the ratio of the two gm/ID, about 6. vb_pr is left unused, and vg_pr comes from a vdd-referenced replica so that the load current holds over vdd.

## Preamplifier

- The first stage-2 sizing (driver gm/ID 12, load L = 5u) lost 15% of G_pre for a pixel three times brighter than the mean. A load of L = 15u then left driver 2 only 285 mV of margin at ss_hot, and a pixel three times darker fell to G_pre 6.30 as driver 2 left saturation. The fix was a load of L = 10u and a driver of 1.3u/8u (gm/ID 8.6): 446 mV of margin and G_pre 8.59.

## Differencing stage, comparators and handshake

- The hold-state .op failed and fell back to a transient op (vdiff near 0 V, offset -1500 mV). The 55 mOhm series resistor of the cap_cmim model sat on the high-impedance floating and Miller nodes beside a path of about 1e-14 S. The capacitors now have MINUS on those nodes.
- A diode-connected copy of the reset switch could not hold both anchor rows at 70 C. The floating node leaks 1.4 to 1.7 fA through the switch junction, and the copy's own drain leaks as much as the sub-fA current that a 0.3 Hz corner needs, so there was no DC solution. The anchor is now a replica of the switch whose gate a bench servo sets for a 35 mV drop, inside the window (28 to 50 mV, 0.11 to 0.3 Hz) where both rows hold at ss_hot.
- The phase margin at ff_hot was 47 to 53 degrees with a 60 fF Miller capacitor and a 20 um triode resistor after the mirror was enlarged. A 30 um resistor (about 1.3 MOhm) and 79 fF give 64 degrees.
- Without the triode nulling resistor, which made the amplifier eight transistors, the reset peaking was 3.6 to 4.0 dB at every corner with the same 79 fF. The right-half-plane zero sat only about five times above unity gain and the 0.6u/8u mirror put a pole near 3 MHz. A 0.3u/4u mirror (same W/L, a quarter of the gate area, pole near 12 MHz), a 3u output PMOS at 240 nA (gm about six times that of the input device) and a 140 fF Miller capacitor give 0.17 to 0.26 dB on the schematic. The amplifier now has seven transistors.
- The differencing amplifier's offset sigma was 7.0 mV with a 4u/2u pair and a 0.3u/4u mirror, over its share of the threshold budget. An 8u/2u pair and a 0.6u/8u mirror give 4.6 mV.
- The reset switch injects about 13 mV at vdiff, against the 0.004 in log contrast (about 7 mV) that the threshold budget of the architecture document (section Budgets) gives it. It is the same in every pixel (0.22 mV spread over 12 seeds), so it moves both thresholds by about 0.008 in log contrast and hardly adds to their sigma. Not fixed: a dummy switch would need an inverted rst, which is not a port of the differencing cell.

## Layout

- The first gate contact of the layout toolkit sat 0.34 um beyond the Activ edge, which leaves its GatPoly pad 10 nm short of the gate's end cap, so LVS saw the gate open. Every leaf closes the gap with a GatPoly bridge or places the contact 0.30 um out.
- The toolkit's wire() shrank a segment drawn right to left or top to bottom by half a width at each end instead of extending it, which opened the comparator's output as soon as a via pad stopped covering the gap. Each segment's ends are now sorted first. The five leaves were signed off again after the fix.
- DRC faults met while drawing the leaves: an ntap1 too close to its NWell edge inside thick oxide (NW.e1, fixed by 0.62 um of NWell around it), nBuLay slivers under 1 um where the deck's generated buried layer half overlapped the ntap1's own (NBL.a, fixed by one nBuLay box), thick oxide short of the taps (TGO.a), a pSD gap between neighbours (pSD.b), via-stack pads under the minimum area (M2.d to M4.d), and notches between pads and rails (M1.b).
- LVS faults met: tail shorted to vss through a second ptap's Metal1 under the tail wire in the differencing leaf, and the photoreceptor load's gate split from vph by a contact placed beyond the end of the turned device's poly.
- The differencing leaf's only substrate tie, at its left edge, was 24 um from the far end of the tail device's active, against the 20 um of the latch-up rule LU.b. The kit's KLayout deck passed it, because it flags an active only when no part of it is within reach. A second tie now sits under the tail, its pSD 0.47 um from the thick-oxide gate (pSD.j1 asks 0.40; a first try at 0.37 um broke it).
- The assembled core first failed DRC on 5 nm off-grid vias, because pin centres read from the leaves are not on the grid, and on isolated Metal3 pads in Metal2-to-Metal4 stacks (M3.d). The core's own vias are now snapped to the grid, and the inner pads of a stack are 0.4 um square.
- Series segments for the long devices (the photoreceptor load, the preamplifier's sink, load 1, driver 2 and load 2) renamed those devices, so benches that probed them by name stopped with an ngspice error. Device names also do not survive extraction. The clamp gain is now measured from pd to vph with pd driven, the preamplifier operating point reads the drain-side segment, and the noise of each device comes from a deck of its own on the schematic.

## Adaptation cell

- Dividing the amplifier's output current by a 10:1 width ratio (0.4u against 4u) drifted by about two times over corners through the narrow-width effect. A length ratio replaced it, and later the divider was dropped.
- The pA-level loops sent .op into a transient-op fallback, and op sweeps gave false points. More Newton iterations and gmin stepping that ends at 1e-18 fixed the adaptation benches.
- With the plus pin of cap_cmim on the hold node, the model's 55 mOhm series resistor left a KCL error of about 15 fA, a false amplifier offset of about 5 mV that the transient also drifted to. The plus pins are now on vdd.
- The first vadc2 buffer (an NMOS-pair stage driving an NMOS pass device) could not pull the pass gate below its own tail node, so loop 2 railed. It now uses a PMOS pull-up over a fixed sink.
- At ff_hot a PMOS output device with its drain at 0.8 V leaked about 0.5 pA, more than the amplifier's whole output. The hold nodes are now level-shifted up.
- A PMOS input pair took up to 20 pA of GIDL at ff_hot when its gate went high, which reversed the amplifier and gave a false .op at the rail. The pair is now NMOS.
- The NMOS pair went into triode when an input was above the hold node (vo and vref2 sit above hold2). Loop 2 now senses through current copies of the stage-2 load and its master.
- Pixel events during boosted settling stopped the start-up transient with 'timestep too small' at ss_cold and ff_hot. The pixel is held in reset while boost is on.
- At ff_hot the boost-on and boost-off equilibria of vadc2 differed by 5.2 mV, so the settle row failed. The mirror diode had only 3 UT of VSD, and the 4 um pair had DIBL. A mirror W/L of 0.01 and a 16 um pair give 2.8 mV.
- In the whole channel, the .op of the adaptation loops still failed for some mismatch samples (sample 8 of the threshold run) and fell back to a transient op, whose vadc lines then drift for seconds, so no event came in the measuring window. A .nodeset in the adaptation cell, tracking vdd, now starts Newton near the typical solution.

## Benches

- At the crossed corners ss and sf, 3.6 V, 0 C, the hold-state .op of differencing_loop fell back to a transient op that left vdiff at the rail (offset 2087 and 2092 mV). At 0 C the anchored reset switch conducts about 2e-15 S, as little as the gmin of 1e-15 S at which .op's gmin stepping ends, so that last step landed far from the solution. Three attempts: a .nodeset on vdiff mended sf but not ss; a fixed anchor current of 0.3 or 3 fA through the replica converged everywhere but raised the high-pass corner to 0.35 and 1.2 Hz, over the 0.3 Hz row; and the bench's own gmin of 1e-18 S for .op converged at all eight crossings and all four locked corners with offsets of 33 to 40 mV and corners of 0.011 to 0.22 Hz. The last one is kept.
- With ack held low in .op (the start-up bench run with --at hold=0 at ss_cold), the floating node has no DC path. The .op converged only to a state with vadc1 at 0 V, so the settling row read 1000 ms and failed, although the transient itself ended with vadc1 and vadc2 at 1.8228 and 0.9585 V and no request held. The periphery therefore keeps ack high while boost is on, and the start-up bench drives that hold through ack.

- The gain bench asked for reltol = 1e-5, and with it the .op of the adaptation loops fails and falls back to a transient op; vo then drifted by 700 mV and the gain read -892 V/V. The bench runs at reltol = 1e-4: steps of 0.05 and 0.1 e-folds give 65.19 and 65.08 V/V. It now voids its gain when vo drifts by more than 2 mV.
- The ramps bench with an analog 1 MHz clock into aer_rx took about 9 minutes a run, because every clock edge is a breakpoint with steep edges. A d_osc clock made it fast but d_cosim reported time reversals, because a rejected analog step can fall behind a clock event that Icarus has already run. The clock is now a sine (no breakpoints) with a 0.2 us step limit, and every bridge into aer_rx has a 50 ns delay, so an event reaches Icarus only after the step that saw it is accepted: 4 minutes a run, with no reversal.
- In ngspice's control language `>` inside `let` is output redirection, not a comparison. `let rising_first = sense_dc > 0` wrote a file named 0. The decks use gt, lt and le.
- The latency bench first ran two channels in one deck; their joint .op failed and an idle event was timed as latency (-135 us). It now runs one channel and reruns it at 10 nA with alterparam and reset, and voids a figure when a request comes before the step.
- The noise bench .op at ss_hot fell back to a transient op that left vdiff at a rail, because the default gmin of 1e-12 S swamps the anchor's 1e-14 S. The project runs with gmin = 1e-15.
- The whole sign-off run then failed the threshold sigma rows: samples 8 and 16 again fell back to a transient op, after two 5 fF loads were added at the receiver outputs. The .op of the pA loops had been converging by luck of the Newton path, which any change to the matrix can move. Three option sets were tried over the 30 samples and the nominal decks: abstol = 1e-15 with pivtol = 1e-18 failed 4 samples, while noopiter, pivtol = 1e-18 and vntol = 1e-7 alone each converged all of them. The project now runs with noopiter, which starts .op with gmin stepping instead of a plain Newton step, and every one of the 30 samples converges.
- The threshold sweep on the array-ready channel (`make threshold-sweep`, 310 runs at tt and ss_hot) converged every .op without a fallback, but two samples gave no OFF threshold (sample 9 at VthetaR = 0.40 V and sample 16 at 0.50 V, tt). Each run stopped at the bench's ack at 1.4 ms with 'timestep too small' at vref, after the ON request had been pending for half a millisecond and vdiff had fallen to about 0.57 V. A step limit of 2 us mended those two, but the next sweep stopped four other runs the same way (samples 9, 21 and 23, one of them at the reset that ends power-up at 52 us), so the limit only moved the timepoints. A trtol of 1 instead of ngspice's 7 then mended all six, but `make schematic` stopped sample 9 at 0.33 V the same way on the schematics, so it too only moved the timepoints. The cause is ngspice's default charge tolerance (chgtol) of 10 fC, as large as the charge on one 20 fF unit at 0.5 V, with which the truncation-error control did not see the pixel's small nodes and took steps through the handshake's reset edges that Newton could not follow. The threshold and agreement benches now run with chgtol = 0.1 fC, and all seven failing runs give both thresholds, within 0.001 of the runs that had passed.
- The start-up transient's first point was computed from the sources' dc values, with the supply at 3.3 V, and converged only by ngspice's transient fallback. The run then began from that half-settled state as the supply stepped to 0 V, which is no power-up. The transient now starts with uic from every node at 0 V. Settling went from 3.2 to 5.1 ms to 4.8 to 6.4 ms over the four corners.
- One adaptation cell held only four pixels. With five, the replica output of loop 2 moved by more than 2 mV, because buffer 2 pulled vadc2 up against a fixed 1.5 uA sink and each pixel's stage 2 returns about 0.29 uA into that line (0.77 uA at a tenth of the mean). The fixed sink is gone (see the array section below).

## Model

- A model with the photoreceptor's two poles alone gave a channel bandwidth of 2.1 MHz at 20 nA, while the transistors' response from ln I to vdiff is limited near 72 kHz at 2 nA and above by the preamplifier driving C1 and the held differencing stage. The model has a third pole for that chain, fitted from the .ac from ln I to vdiff. The model's bandwidth is now within 2% of the transistors' at 20 pA to 20 nA, and its latency at 1 nA is 1.8 us against 2.5 us.
- The model's noise deck at 20 pA and ss_cold converged only through ngspice's transient fallback with the chain's gmin of 1e-15, which left vo 0.7 V off. That deck runs its .op with a gmin of 1e-18. The noise row itself (200 pA, 70 C) converges with 1e-15 at its three corners.

## The pixel in an array

- Each bias master of the bench was a single long device while its slave in the pixel is drawn as series segments. A 0.4u/20u master put 339 nA (tt) to 355 nA into load 1's four 0.4u/5u segments against the 280 nA budget, and the followers ran at 93 nA. The masters of vb_sf, vref1, vref2 and the vg_pr replica's load are now the same segments as their slaves: stage 1 and stage 2 carry 280.6 to 281.6 nA in the channel at every corner, and the idle current at tt fell from 1.43 to 1.38 uA. The preamplifier gain fell with the stage-1 current, from 8.07 to 7.88 at tt, and the gain at 2 nA from 64.2 to 62.6 V/V.
- At VthetaR = 0.20 V, mismatch sample 11 of the threshold bench at tt failed dynamic gmin, true gmin and source stepping and fell back to a transient op, and the pixel fired before either ramp. At 0.33 V the same sample converged: the .op of the pA adaptation loops depended on the Newton path. The channel benches now hold the adaptation cell's boost on through .op and the first 20 us, while ack still holds the pixel in reset. The loops then run at 10^4 times their idle current and .op converges by construction; all 12 samples at 0.20 V converged, with sigma 0.0047 (ON) and 0.0042 (OFF).
- Every stage of the old handshake on refr conducted through the refractory time: one acknowledged event drew 44.1, 23.1, 21.5 and 73.9 pC at tt, ss_cold, ss_hot and ff_hot on the extracted core, almost all in the refr inverter. Starving that inverter alone (on the schematic leaf) moved the crowbar to the rst_n inverter, 21.7 pC at tt and 49.8 pC at ff_hot. A regenerative stage on refr met the charge row (0.26 to 0.33 pC), but rst then fell in about 10 ns, the reset switch injected 12 to 17 mV more into vdiff and the reset kick at ff_hot doubled to 0.0061. The handshake now starves the pull-up of both stages from copies of the vb_refr master and raises rst at once from an ack inverter: 0.26 to 0.41 pC an event, with rst still falling over about 3 us.
- Re-centring the refractory time: the regenerative stage at 0.4 nA gave 3.73 us at ff_hot, near the 3 us floor, and the starved stages at 0.35 nA about 10 us. The vb_refr master is now 0.3u/4u at 0.6 nA, which gives 5.3 to 5.7 us on the leaf.
- The first drawn starved handshake failed DRC on Metal1 strips under the minimum area (M1.d), and the core then on an isolated Metal2 pad of the rst stack (M2.d) and the on wire beside the off pin's stack (M3.b). Metal1 pads, the rst pin back on Metal2 and the request stack moved by 0.2 um mended them.
- A planted slip had to be a slip that the row can see: a stage-2 limit drawn 3u/0.45u or diode-connected gave only 0.1 to 1.4 pC. The planted fault gates stage 1's limit from vss instead, which gives 29 to 103 pC.
- The fixed 1.5 uA sink of buffer 2 could not grow with the array. An OTA now drives the gate of an NMOS sink, sized from the cell's pixel count, so it carries what the pixels return. Buffer 1's pass device is sized from the same count.
- With the lumped 4096-pixel load, .op of the fan-out bench fell back to a transient op at several counts at tt (replica errors near -1 V and +1 V), and so did threshold sample 2 and the supply bench's cell (a pixel current of 6.5 uA). ngspice allows 50 Newton steps in each gmin step (itl2). itl2 = 200 in the project's options converges all of them.
- The buffers' loop gain taken from the ratio of vadc to the hold node was corrupted above crossover by other paths into the buffer. Each buffer's follower gate now reaches its line through a zero-volt probe, where the bench injects a voltage to break the loop.
- A phase margin of 447 degrees came from cph slipping a whole turn where the bias lines, loaded by the array's gates, resonate near 0.3 to 3 kHz. The margin is now taken from ph() with the wrap handled in the deck.
- The start-up transient with uic took the adaptation cell's .nodeset as its first state, so the hold nodes and the vadc lines started at 0.9 to 2.8 V with vdd at 0. The old start-up runs therefore never started from 0 V, although the bench said so. With the array-sized pass device the run stopped on timestep too small at its first point. .ic on the four nodes, itl4, trap, maxord, rshunt and a transient op at vdd = 0 did not help. A cell parameter hint now scales the nodeset, and the start-up bench sets it to 0.
- One pixel on a full 35 to 70 pF vadc line leaves the buffers only 36 to 57 degrees, because they rely on the array's conductance once the line capacitance is there. The array never runs that way. One pixel without the line gives 83.5 to 85 degrees, and the array on the line 87.4 to 91.6 degrees.
- On the schematics (`make schematic`), the .op of the adaptation_loop bench with the lumped 4096-pixel load fell back to a transient op at every corner and left the replica outputs about 1 V from their references, so its corner, peaking and phase margins are void there. The extracted leaves converge at all four corners. None of these mended the schematic case (tt, one run each): gminsteps = 100, srcsteps = 100 with itl1 = 1000, gmin = 1e-18, pivtol = 1e-20 with vntol = 1e-7, a .nodeset on the new OTA output of buffer 2, and a dc sweep of the boost line from 1.2 V to 0 before .op (ngspice starts each .op afresh). Boost during .op, which mends the channel's transients, does not serve an .ac of the unboosted loops. Two further attempts followed. Boost on through a first .op, then boost off with each hold node pinned at DC through an inductor, converged on the extracted leaves but not on the schematics, because gmin stepping multiplied its shunt on the lumped array's gate pins by 4095 and dragged vb_sf and vg_pr far from their masters. The extracted runs had converged only through the matrix order that their wiring capacitors give (the same netlist without them fell back too). The bench now holds the bias lines at DC from an unloaded twin of their masters through an inductor, and moves each pinned hold node by one Newton step, from the pins' residual currents and their slopes, to where its own boost-off amplifier balances it. It voids its figures if a slope has the wrong sign, a step exceeds 20 mV, or a hold node stays more than 1 mV from balance. Every .op converges at the four corners on both netlists, with the same corners and phase margins on both (0.035 to 0.056 Hz, 83.1 to 90.1 degrees). A run takes about 3 minutes a corner instead of 47 s. The first sign-off run with it failed the planted fault amp1_inputs_swapped: the reversed loop voided the figures with the first three loads as it should, but at ff_hot the boosted .op of the fourth load (one pixel without lines) failed outright, and that ngspice error voided the run, so the corner row had no failing value. The bench now runs no further load once one has voided the figures. It also voids its figures if the twin carries more than 1 nA into any bias line, so a load on a line cannot hide behind the twin (it carries about 1e-17 A at tt and ff_hot).
- The supply bench's second cell, which carries the lumped array, fell back to a transient op on the schematics and read 4.76 uA. It is now boosted through .op like the channel's own cell, and converges on both netlists (1.383 uA at tt).
- The array straps and the redrawn handshake were drawn apart and each was DRC clean alone. Assembled, the vb_refr drop's Metal3 pad sat 0.15 um from rst's stack below the handshake's pins (M3.b). vb_refr now leaves the handshake on Metal2 to the left before it climbs to its strap, and the core and a 3 x 3 array of abutted cores are DRC clean.
- The burst bench (64 pixels with pending requests served one at a time and a quiet pixel, all instances of the extracted core) takes over 20 minutes a corner, far over the sign-off run's budget, and its first runs at tt gave no figure: no burst pixel held a request when the sequencer started, so the bench voided its figure to 1000 mV. It was kept outside the sign-off run and stood in the open items with no figure. It is now built as the line-crosstalk bench is, and runs at the four corners in the sign-off run in about 3 minutes a corner. The failures met on the way:
  - Serving each half of the row at once, which was to be the bound, gave 147 mV at tt: 32 resets ending together kick the undecoupled vg_pr line by about 6 mV. The copies are now served one receiver cycle apart through delay lines.
  - Copies that were pure delayed copies of one pixel also delayed their start-up and their light step, which should load the lines at once. Each polarity now has a never-served twin, copied at once, and each copy adds the served pixel's difference from the twin, delayed by its turn.
  - With the delay lines, KLU's .op failed through gmin and source stepping and fell back to a transient op, while Sparse converges in its first gmin stepping, so this bench uses Sparse.
  - A delay line sets a breakpoint wherever its input turns sharply, and the nanosecond spikes of the ack edges stopped the run with 'timestep too small'. Two 150 ns poles smooth each copied current, and vdd and vss are sensed at a gain of 0.01. The bench checks that the last copy's event charge stays within 5% of the served pixel's.
  - With the light step 30 us after the row's release, the lines were still settling (vg_pr about 10 us), which put about 45 mV of drift into the figure. The light now steps 70 us after the release.
- In the fan-out bench the last count, 262144 pixels (64 times the array), falls back to a transient op at ss_cold and rails the replica. Buffer 1's pass device has no headroom for that load, so the count stops at 131072 there; the fallback is outside the array that the cell is sized for. The sign-off run still printed the fallback note, so the sweep now ends at 16384 pixels, four times the 4096 that the cell is sized for, and every count's .op converges at the four corners (`signoff sim signoff/davpixel.toml fanout --corner tt,ss_cold,ss_hot,ff_hot`, extracted leaves).
- The ramps run at ff_hot and 20 nA ended with d_cosim reporting a time reversal in the Icarus shim near 2.306 ms, so signoff voids it, although the run completes and prints 5 ON and 6 OFF events with none wrong. At that moment the down ramp has just ended and vdiff creeps up to 1.8308 V, on voff (1.83 V), so the OFF comparator fires on a marginal crossing and ngspice rejects steps after aer_rx has already run to their end. The previous handshake never left vdiff there. Attempts, each on that run alone: bridges into aer_rx delayed by 100 ns instead of 50 ns; ack's bridge edges of 20 ns instead of 5 ns; a hysteresis of 0.4 to 0.6 vddd on the input bridges; a step limit of 0.1 us instead of 0.2 us. Each still reversed time at 1.97 to 2.31 ms. None of these mended it, because the cause is on aer_rx's output side, which the input delays do not touch. aer_rx raised ack on a clock edge inside an analog step of several ns; d_cosim cut the step back to 0.33 ns after the edge, and the retried first-order step, shortened again by the truncation-error check, ended 0.61 ns before the edge that Icarus had already run. While a request or ack is up, each clock edge now sets a breakpoint 0.1 ns after it, inside d_cosim's 1 ns output delay. The step count rose by 1.2%, and the 12 runs at the four corners and three photocurrents finish without a message (4 to 5 ON and 4 to 6 OFF events, none wrong). A 250 ns output delay of d_cosim also mended it but moved every ack by a quarter of a receiver cycle, and a breakpoint at every clock edge doubled the timepoints, so neither was taken.
