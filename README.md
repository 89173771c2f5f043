# davpixel-frontend

davpixel-frontend is one dynamic-vision-sensor pixel channel for an event camera on IHP SG13G2. A
photodiode current is turned into a logarithmic voltage, amplified about 8 times by a
strong-inversion preamplifier and 8 times more by an auto-zeroed capacitive differencing stage, and
two comparators raise an ON or OFF request when the change since the last reset exceeds a
threshold. The periphery acknowledges each request, which resets the differencing stage and starts
a refractory delay. A bias-adaptation cell holds the preamplifier's operating point against the
mean photocurrent. The design concern is low noise at low light. Every circuit is hand-written
SPICE on the kit's sg13_hv MOS and cap_cmim devices, the core (blocks 1 to 4 with their capacitors)
is drawn by one gdstk script, and the event receiver is synthesisable SystemVerilog.

```
            vg_pr vb_pr   vadc1 vadc2           vref   von voff      vb_refr   ack
              |     |       |     |              |      |   |          |        |
 photodiode +--------------+ +-------------+ C1 +-------------+ +------------+ +------------+
 model ---->| photoreceptor|-| preamp      |-||-| differencing|-| comparators|-| handshake  |--> req_on_n
  (pd)      | clamp A ~ 6  | | SF-CS-SF-CS |    | 7T amplifier| | ON, OFF    | | refractory |--> req_off_n
            +--------------+ +-------------+    | reset switch| +------------+ +------------+
                          vph      ^     ^  vo  +-------------+ vdiff      rst <-----+
 mean photo- +---------------------+-----+-+
 diode ----->| adaptation: replica and two  |   req_receiver (hv, on vddd) -> aer_rx (SystemVerilog):
  (pdm)      | pA feedback loops, buffers   |   synchronisers, four-phase handshake, event counters;
             +------------------------------+   ack back through an hv level shifter
```

## Results

The figures come from the sign-off run that `.ci/run` (`make test`) made in a fresh clone of this
state on 2026-12-21, unless a row names another run. Every bench that instantiates the pixel
simulated the flat extraction of the drawn core, with the coupling between its leaves and its
array straps, and the benches that chain leaves simulated the extracted leaves. The adaptation cell
(block 5, one for the whole array and not drawn) and the request receivers of the periphery stay
schematics, which is why signoff marks most rows "met on the schematic". The schematic column comes
from `make schematic` (runs/schematic.md) on the same circuits. The before column is the landed
channel's fresh-clone run, before the array work. `signoff/pending` lists what is still open.

| row | limit | tt, extracted | worst, extracted | worst, schematic | worst before |
|---|---|---|---|---|---|
| gain_2n, vph to vdiff at 2 nA | at least 50 V/V | 62.7 | 60.9 (ss_cold) | 61.2 (ss_cold) | 62.4 |
| threshold_on at 2 nA | 0.12 to 0.32 | 0.214 | 0.185 (ff_hot), 0.241 (ss_cold) | 0.186 (ff_hot) | 0.180, 0.235 |
| threshold_off at 2 nA | 0.12 to 0.32 | 0.211 | 0.181 (ff_hot), 0.235 (ss_cold) | 0.176 (ff_hot) | 0.176, 0.229 |
| threshold_sigma_on, 30 seeds at tt | at most 0.03 | 0.0053 | | not measured (see below) | 0.0068 |
| threshold_sigma_off, 30 seeds at tt | at most 0.03 | 0.0059 | | not measured (see below) | 0.0062 |
| latency_1n, +0.5 step at 1 nA | at most 20 us | 2.84 us | 3.11 us (ss_hot) | 2.87 us (ss_hot) | 2.77 us |
| noise_200p at 200 pA and 70 C, an estimate from .noise on the chained extracted leaves | at most 0.04 rms | 0.0127 | 0.0128 (ff_hot) | 0.0130 (ff_hot) | 0.0135 |
| idle_current at 20 nA and 3.3 V, with the adaptation cell's share | at most 2.5 uA | 1.383 uA | | 1.383 uA | 1.43 uA |
| noise_200p_stretch | at most 0.025 rms (stretch) | 0.0127 | 0.0128 (ff_hot) | | 0.0135 |
| latency_10n_stretch | at most 5 us (stretch) | 2.39 us | 2.64 us (ss_cold) | 2.43 us (ss_cold) | 2.31 us |
| ramp_on, ramp_off at 20 pA, 2 nA and 20 nA | 3 to 9 events | 4 to 5 | 4 to 5 (ON), 4 to 6 (OFF, ff_hot at 20 nA) over all twelve runs | 3 to 6 | 4 to 6 |
| ramp_wrong | none | 0 | 0 | 0 | 0 |
| threshold_slope_on, threshold_slope_off | 0.9 to 1.1 | 1.012, 1.032 | | 1.012, 1.036 (tt) | 1.014, 1.034 |
| photoreceptor_peaking at 20 pA to 20 nA | at most 1 dB | 0 to 0.21 dB | 0.33 dB (ss_cold, 20 nA) | 0.25 dB (ss_cold, 20 nA) | 0.38 dB |
| differencing_reset_peaking | at most 1 dB | 0.61 dB | 0.73 dB (ff_hot) | 0.26 dB (ff_hot) | 0.73 dB |
| differencing_hold_peaking | at most 1 dB | 0.0005 dB | 0.0008 dB (ss_hot) | 0.0006 dB (ss_hot) | 0.0008 dB |
| adaptation_corner, each loop from its own reference with the other loop closed, 4096-pixel load and 35 pF lines | at most 0.1 Hz | 0.042 Hz | 0.056 Hz (ff_hot) | 0.056 Hz (ff_hot) | 0.057 Hz |
| adaptation_peaking, each loop from its own reference with the other loop closed | at most 1 dB | 0 dB | 0 dB | 0 dB | 0 dB |
| startup_settle, with the 4095 other pixels lumped on the lines | at most 100 ms | 4.8 ms | 5.2 ms (ff_hot) | 5.2 ms (ff_hot) | 6.4 ms |
| startup_stuck | none | 0 | 0 | 0 | 0 |
| model_threshold, model ON threshold against the transistors at tt | at most 10% | 4.9% | | | 2.4% |
| aer_rx_failures, aer_rx_unknown | none | 0, 0 | | | 0, 0 |
| aer_rx_violations, after the stock flow | none | 0 | | | 0 |
| aer_rx_setup_slow, aer_rx_hold_slow, 10 MHz, 5% derate | at least 0 ns | 9.68, 0.364 ns | | | 9.68, 0.364 ns |
| aer_rx_setup_fast, aer_rx_hold_fast | at least 0 ns | 9.87, 0.118 ns | | | 9.87, 0.118 ns |

Margins to the specification's limits at the worst corner, before and after the array work
(extracted core):

| row | limit | margin before | margin after |
|---|---|---|---|
| gain_2n | at least 50 V/V | 12.4 V/V (ss_cold) | 10.9 V/V (ss_cold) |
| threshold_on, threshold_off at 2 nA | 0.12 to 0.32 | 0.056 below (OFF, ff_hot), 0.085 above (ON, ss_cold) | 0.061 below (OFF, ff_hot), 0.079 above (ON, ss_cold) |
| latency_1n | at most 20 us | 17.2 us (ss_hot) | 16.9 us (ss_hot) |
| noise_200p | at most 0.04 rms | 0.0265 (ff_hot) | 0.0272 (ff_hot) |
| idle_current | at most 2.5 uA | 1.07 uA, without the adaptation cell's share | 1.12 uA, with the cell's 0.5 nA share |

The gain and the latency lost margin with the segmented bias masters, which put stage 1 at its
280 nA budget instead of 339 nA: the preamplifier's gain fell from 8.07 to 7.88 at tt and its
bandwidth with it. VthetaR stays 0.330 V, set once from the first typical gain of 64, so the
nominal threshold at tt is now 0.204.

Rows of the project's own, from the design review:

| row | limit | tt, extracted | worst, extracted | worst, schematic |
|---|---|---|---|---|
| clamp_gain at 200 pA and 70 C | 5 to 10 V/V | 6.23 | 6.21 (ff_hot) | 6.21 (ff_hot) |
| vph_slope, 20 pA to 20 nA | within 5% of UT | 1.8% | 2.1% (ff_hot) | 3.2% (ff_hot) |
| gain_intrascene, pixel at 0.67 nA and 6 nA, mean 2 nA | at least 50 V/V | 56.0 | | 56.3 |
| preamp_gain | at least 7.0 V/V | 7.88 | 7.66 (ss_cold) | 7.66 (ss_cold) |
| noise and hold anchors, vdiff - vref | within 50 mV | 35 and 36 mV | 39.6 mV (ss_cold) | 39.7 mV (ss_cold) |
| noise and hold anchors, high-pass corner | at most 0.3 Hz | 0.19 and 0.03 Hz | 0.21 Hz (ff_hot) | 0.22 Hz (ff_hot) |
| request_logic_level, receiver output above vddd | at most 10% | 2.9% | | 2.0% (tt) |
| reset_kick, vdiff excursion after one reset at 20 pA | at most 0.05 | 0.0034 | 0.0044 (ff_hot) | 0.0046 (ff_hot) |
| reset_kick_requests | none | 0 | 0 | 0 |
| hold_anchor_offset_cold, hold_anchor_corner_cold, at ss and sf, 3.6 V, 0 C (signoff/crossed.toml) | within 50 mV, at most 0.3 Hz | | 38.1 mV, 0.012 Hz | |
| photoreceptor_phase_margin at 20 pA to 20 nA | at least 45 deg | 61.0 deg (20 nA) | 59.2 deg (ss_cold, 20 nA) | 60.1 deg (ss_cold, 20 nA) |
| differencing_reset_phase_margin | at least 45 deg | 56.0 deg | 55.0 deg (ff_hot) | 59.1 deg (ff_hot) |
| adaptation_phase_margin_1, adaptation_phase_margin_2, 4096-pixel load and 35 pF lines (schematic cell) | at least 45 deg | 90.0, 90.0 deg | 90.0, 90.0 deg | 90.0, 90.0 deg |
| adaptation_buffer_phase_margin_1, _2, each vadc buffer with the array at 0.1, 1 and 10 times the mean and with one pixel | at least 45 deg | 83.8, 83.1 deg | 83.7 (ss_cold), 83.1 deg (tt) | 83.7 (ss_cold), 83.1 deg (tt) |
| adaptation_fanout, pixels at the mean on one cell sized for 4096 (schematic cell, extracted leaves), swept up to 16384 | at least 4 | 16384 | 16384 (every count of the sweep) | |
| adaptation_array, replica move with 4096 pixels at a tenth of the mean | at most 2 mV | 0.0074 mV | 0.025 mV (ff_hot) | |
| event_charge, one acknowledged event at 2 nA, within 50 us of ack | at most 2 pC | 0.32 pC | 0.41 pC (ff_hot) | |
| line_crosstalk, quiet pixel's vdiff while 63 neighbours step by -1.0 | at most 82.5 mV (VthetaR/4) | 26.1 mV | 31.6 mV (ff_hot) | |
| line_crosstalk_requests | none | 0 | 0 | |
| line_lumping, lumped neighbours against 63 pixel instances | at most 2% | 0.25% | 0.35% (ss_cold) | |
| burst_crosstalk, quiet pixel's vdiff while 64 pending requests are served one a receiver cycle | at most 82.5 mV (VthetaR/4) | 45.8 mV | 54.6 mV (ff_hot) | |
| burst_crosstalk_requests | none | 0 | 0 | |

The threshold sigma runs on the extracted core, which is no easier than the schematics that the
specification names. In the last `make schematic` sample 9 of the threshold run stopped with
'timestep too small' at a reset edge, so the schematic sigma was not measured there. That run
came before the threshold bench's charge tolerance was tightened to 0.1 fC (see doc/failures.md),
which mends that sample, and it was not made again. The earlier schematic run gave 0.0058 (ON) and
0.0054 (OFF). `make threshold-cold` gives 0.0074 (ON) and 0.0067 (OFF) over the same 30
seeds at ss_cold (runs/threshold_cold.md). `make crossed` runs each block's shortest bench at eight
crossings of process, supply, temperature and passives (runs/crossed.md), on the extracted leaves and
core. Nothing fails there. The closest is the differencing stage's reset peaking, 0.89 dB at ss_cold
with bcs passives. The hold-state .op at ss and sf, 3.6 V, 0 C failed before its mend (see
doc/failures.md), and those two cases are rows of signoff/crossed.toml.

### Extraction losses

Schematic against extracted, each at its worst corner. The losses over 2% and their causes:

| row | schematic | extracted | change | cause |
|---|---|---|---|---|
| differencing_reset_peaking | 0.26 dB (ff_hot) | 0.73 dB (ff_hot) | +0.46 dB | wiring on the amplifier's mirror node (about 3.5 fF on d1) and on vdiff (23 fF with the route to the comparators) lowers the non-dominant poles |
| differencing_reset_phase_margin | 59.1 deg (ff_hot) | 55.0 deg (ff_hot) | -4.1 deg | as the reset peaking |
| photoreceptor_peaking | 0.25 dB (ss_cold, 20 nA) | 0.33 dB | +0.08 dB | wiring on vph adds to C_o, and the loop's Q grows with the square root of C_o |
| latency_1n | 2.87 us (ss_hot) | 3.11 us | +8% | wiring in each comparator and in the handshake slows the comparator's output stage and the request pull-down |
| latency_10n_stretch | 2.43 us (ss_cold) | 2.64 us | +9% | as latency_1n |
| threshold_sigma_off | 0.0054 (the earlier schematic run) | 0.0059 | +9% | the extracted netlist numbers its devices afresh, so the same 30 seeds give every device other draws (ON goes the other way, 0.0058 to 0.0053) |
| threshold_off | 0.176 (ff_hot) | 0.181 (ff_hot) | +3% | coupling onto the floating node from vdiff and vo |
| differencing_hold_peaking | 0.0006 dB | 0.0008 dB | +26% | as the reset peaking, at a negligible level |
| request_logic_level | 2.0% | 2.9% | +0.9 point | not isolated: the receivers are the same schematics in both runs, so the change comes with the request line's edge from the drawn handshake |

The gain loses 0.5% (61.2 against 60.9 V/V at ss_cold): the 0.49 fF from vdiff to the floating node
adds to C2 and the 3.0 fF from vo adds to C1, which nearly cancel. The noise, anchors and reset
kick come out slightly better on the extracted netlists. The adaptation loops give the same
corners and phase margins on both netlists, within 0.001 degrees.

### Intra-scene range

A pixel whose photocurrent differs from the mean that drives the adaptation cell loses
preamplifier gain, and with it threshold accuracy. `make intrascene` (runs/intrascene.md, extracted
core) sweeps the pixel-to-mean ratio from 1/100 to 100, the mean at 2 nA up to a ratio of 10 and
at 200 pA above it, so the pixel stays within 20 pA to 20 nA.

| corner | both thresholds within 0.12 to 0.32 | outside that range |
|---|---|---|
| tt | ratio 1/33 to 10 | 1/100 gives no event; 30 and 100 give ON thresholds of 0.37 and 0.54 |
| ss_hot | ratio 1/3 to 10 | 1/10 gives 0.43 (ON), 1/33 and 1/100 give no event; 30 and 100 give ON thresholds of 0.33 and 0.49 |

No circuit remedy is in this design. Global adaptation of the pixel's own operating point, as in
the source paper, would widen it.

## The pixel in an array

The pixel is held to a 64 x 64 array at the drawn pitch: rails and lines fed from two edges and
decoupled at the periphery, one adaptation cell for all 4096 pixels, a receiver that serves one
event at a time, and pixels far from the mean. The repairs for that context are these.

- **Event charge.** Every stage of the handshake on refr, rst and rst_n takes its pull-up current
  from a copy of the vb_refr master, and an ack inverter raises rst at once. One acknowledged event
  draws 0.26 to 0.41 pC over the four corners instead of 21 to 74 pC, and the event bench prints
  the charge of each branch. The refractory time is 5.5 to 5.9 us in the pixel from a 0.6 nA master.
- **Rails and lines.** vdd and vss cross the pitch as 3.0 um TopMetal2 straps, the vadc lines as
  2.0 um TopMetal2 straps (they stay the stages' source lines), and the gate lines as 0.3 um Metal5
  straps (see The drawn core). A quiet pixel at mid-span of every line, with 63 neighbours stepping
  by -1.0, moves its vdiff by at most 31.6 mV against VthetaR/4 = 82.5 mV. The neighbours are one
  simulated pixel whose pin currents are copied by current-controlled sources at each neighbour's
  place, which the line_lumping row holds within 0.35% of 63 pixel instances (an instance
  multiplier would not scale cap_cmim).
- **Burst.** A row of 64 pending requests, served one a 0.6 us receiver cycle, moves a quiet
  pixel's vdiff at mid-span by at most 54.6 mV (ff_hot) with no request. Each pending request
  draws 0.57 to 0.63 uA through its vss pin, which moves vss at mid-span by under 0.07 mV on the
  3.0 um rails. The figure is set by the undecoupled Metal5 bias lines instead: the burst's light
  step and the acks move vg_pr by up to 4 mV, which the chain's gain carries to vdiff. The row is
  simulated as a served pixel and a never-served twin for each polarity, whose pin currents are
  copied at the other 62 places, the served pixel's difference from the twin delayed by each
  place's turn. Serving each half of the row at once gave 147 mV at tt, so it is no bound here.
- **Adaptation.** The cell has a pixel-count parameter (4096). An OTA drives the gate of the vadc2
  sink, so the sink carries only what the pixels return, and both pass devices are sized from the
  count. 4096 pixels at a tenth of the mean move a replica output by at most 0.025 mV, the loops
  keep 90 degrees and each buffer at least 83 degrees with 35 pF on each line, and the cell's own
  2.15 uA adds 0.5 nA to each pixel's idle current.
- **Bias masters.** Each master is drawn as its slave's series segments, so stage 1 and stage 2
  carry 280.6 to 281.6 nA at every corner instead of up to 355 nA.
- **Operating point.** The channel benches hold the adaptation cell's boost on through .op and the
  first 20 us, so the pA loops' .op converges by construction. They start from the settled operating
  point, so those 20 us say nothing of the boost hold that power-up needs, which the datasheet's
  periphery duties give. The adaptation loop bench, whose .ac needs the boost-off loops, reaches its
  .op from a boosted one: the hold nodes are pinned at DC through an inductor and moved by one
  Newton step to where their own amplifiers balance, and the bias lines are held at DC by an
  unloaded twin of their masters. `make threshold-sweep` (runs/threshold_sweep.md) runs the
  threshold bench at VthetaR from 0.10 to 0.50 V with 30 seeds at tt and ss_hot on this channel, and
  counts every fallback.

Still open (signoff/pending): the intra-scene rows and the tile.

## Model, error budget and datasheet

The datasheet, `doc/datasheet.md`, gives the pins, operating conditions, bias settings, the
electrical table over the corners, each feedback loop's phase margin at each corner, the error
budget, the model's figures and curves, and the periphery's duties. `make datasheet` writes its
tables from the last sign-off run of the channel and its plots from the records under `runs/`.

- The model (`tools/model.py`) maps a log-intensity waveform to ON and OFF events with the
  photoreceptor's two poles (the first proportional to the photocurrent), a pole for the
  preamplifier and the held differencing stage, A_T, the reset and comparator offsets, the
  comparator latency, the refractory time, the floating node's leakage drift and seeded noise from
  the .noise spectrum. Its command bench (`tools/model_bench.py`) measures each parameter on the
  transistors at the corner and compares the model's ON threshold with the extracted core's on the
  same ramp: 4.9% apart at tt in the fresh-clone sign-off run, against the limit of 10%.
- The model alone (`make model`, runs/model.md) gives 4 to 5 events per cycle of a 1.0
  peak-to-peak sinusoid at low frequency at 20 pA, 2 nA and 20 nA. It gives no noise events in
  60 s at any of those photocurrents, nor at 200 pA and 70 C. The floating node's leakage gives an
  OFF event every 26.4 s at 27 C and every 4.2 s at 70 C.
- The error budget (`make error-budget`, runs/error_budget.md) puts the front-end gain spread
  first (0.0050), then the comparator offsets (0.0022 and 0.0019) and the differencing amplifier's
  offset (0.0016). Their root sum of squares, 0.0057 (ON) and 0.0056 (OFF), accounts for 85% and
  91% of the measured 30-seed sigma. The reset charge injection (9.5 mV at vdiff) is systematic: it
  widens the ON threshold and narrows the OFF threshold by 0.006.
- One adaptation cell serves the whole 64 x 64 array. Its size is a parameter of the cell
  (`pixels`, 4096 by default), from which both vadc buffers are sized (see The pixel in an array).

## Logic

aer_rx's self-checking testbench (`tb/aer_rx_tb.sv`) runs 3300 seeded transactions against a
transaction-level model of the four-phase handshake: ON and OFF alone and together, a second
request joining while ack is high, requests held across reset, and counter wrap. A request that
joins while ack is high keeps ack high until released and is not counted, because a pixel in reset
has its pull-downs off. The reset test (`tb/aer_rx_reset_tb.sv`) fails on any unknown output after
reset. `tools/aer_rx_flow.py` takes aer_rx through the kit's stock OpenROAD flow at 10 MHz with
the slow and fast Liberty, then times each corner alone with a 5% derate. It scales the extracted
RC by 1.10 at the slow corner and 0.90 at the fast one, a margin of the project's own, since the
kit has one set of extraction rules. The request inputs are asynchronous, so they are held to a
10 ns max-delay bound to the first synchroniser stage instead of a clocked check, and that bound
sets the setup slack of 9.7 ns.

## Planted faults

Each is a patch under `tests/faults/` that the sign-off run applies to a copy of the project.

| fault | slip | row that catches it |
|---|---|---|
| amp1_inputs_swapped | the inputs of adaptation loop 1's amplifier exchanged | adaptation_corner |
| sense_diode_short | loop 2's reference sense diode sized 5 um long instead of 20 um, so vo is servoed 0.4 V high and A_T, a figure of the model, falls from 64 to 54 | preamp_gain |
| rst_beside_pd | rst routed along pd in the layout script | reset_kick |
| handshake_limit_full_current | the handshake's stage-1 current limit gated by vss instead of vb_refr, in the schematic and the layout script | event_charge |
| aer_rx_ack_early_release | aer_rx leaves its acknowledged state when either request is released, not both | aer_rx_failures |

## The drawn core

`layout/core.py` makes each device from the kit's PCells in KLayout (`layout/pcells.py`), one at a
time, places them and draws the wires for the five leaves and the assembled pixel. The core is
drawn on a pitch of 46.4 x 46.4 um (2153 um2), against the plan's goal of 25 x 25 um. The
differencing leaf alone is 37.0 x 25.2 um, because its 5 x 5 capacitor sites (the 3 x 3
common-centroid C1/C2 array in a ring of dummies) take 25.2 um square and the Miller capacitor a
column of its own.

![pixel core](doc/core_layout.png)

- C1 and C2 are the inner 3 x 3 of twenty-five 20 fF units, C2 in the centre. The inner units share
  one Metal5 plate, which is the floating node, and a vss Metal4 plane under the whole array
  shields it. Only its own stack to the reset switch and the input device passes through that
  plane. The dummies have a Metal5 ring of their own, tied to vss.
- The long devices are drawn as series segments, and the schematics show the same segments: the
  photoreceptor load (two of 5 um), the preamplifier's sink 1 (two of 4 um), load 1 (four of
  5 um), driver 2 (two of 4 um) and load 2 (two of 5 um).
- Each leaf has its own substrate tie, and the differencing leaf has a second one under its tail
  device, so that every part of an NMOS active lies within 20 um of a tie (latch-up rule LU.b).
  The kit's KLayout deck flags an active only when no part of it is within that reach. The distance
  from each part was measured once on this drawing (each leaf, the core and the 3 x 3 array) by a
  script that is not part of the project; no check of the project repeats it.
- pd stays inside the photoreceptor at the core's edge, away from the handshake. rst leaves the
  handshake on the far side and climbs the core's left edge.
- The rails and the shared lines cross the pitch as straps in the lower half of the core, so the
  pixels of a row join them by abutment. Each bias line drops from its strap to its leaf pin on a
  Metal4 run of its own. `make abutment` runs the kit's DRC deck on a 3 x 3 array of cores
  (runs/abutment.md).

| strap | metal | width | ohm a pixel, typical (high, low) sheet |
|---|---|---|---|
| vdd, vss | TopMetal2 | 3.0 um | 0.17 (0.22, 0.12) |
| vadc1, vadc2 | TopMetal2 | 2.0 um | 0.26 (0.34, 0.17) |
| vg_pr, vb_pr, vb_sf, vref, von, voff, vb_diff, vb_cmp, vb_refr | Metal5 | 0.3 um | 13.6 (15.9, 11.3) |

The sheet resistances are the kit's Magic extraction rules (0.011, 0.0145 and 0.0075 ohm per square
on TopMetal2, 0.088, 0.103 and 0.073 on Metal5). The array benches build each line of a row from these
widths (benches/array_straps.spice), and a test holds them to the layout script's constants.

| configuration | block | row on that block alone | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| signoff/photoreceptor.toml | photoreceptor | clamp gain at 200 pA, 5 to 10 V/V | 6.43 | 6.58 | 6.21 |
| signoff/preamp.toml | preamp | gain from vph to vo, at least 7.0 V/V | 7.94 | 7.72 | 8.13 |
| signoff/differencing.toml | differencing | reset peaking, at most 1 dB | 0.60 dB | 0.55 dB | 0.72 dB |
| signoff/comparator.toml | comparator | trip point against inn at 1.17 and 1.83 V, within 3 mV | 0.12, 0.11 mV | 0.12, 0.11 mV | 0.11, 0.10 mV |
| signoff/handshake.toml | handshake | refractory time at 0.6 nA, 3 to 10 us | 5.47 us | 5.70 us | 5.28 us |
| signoff/pixel.toml | pixel | gain at 2 nA, at least 50 V/V | 62.7 | 60.9 | 64.0 |

Each of these is of kind analog: zero DRC errors in the kit's KLayout deck, an LVS match by Magic
and netgen, and C extraction.

## Tools and commands

The project needs `signoff`, the sign-off command installed on the machine. It judges every row
of the specification from the benches in `benches/`, runs DRC, LVS and extraction on the drawn
blocks, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that all that
failed is listed in `signoff/pending`. It also needs ngspice 45 with its Icarus Verilog
co-simulation (`ivlng`), Icarus Verilog 13, KLayout with the kit's PCell library, the IHP SG13G2 kit
under `$PDK_ROOT`, OpenROAD-flow-scripts with its ihp-sg13g2 platform under `$FLOW_HOME` (with
openroad and yosys), GNU make and Python 3 with numpy, scipy, matplotlib, pytest and gdstk.

On a fresh machine with those tools:

| command | what it does |
|---|---|
| `make run` | draws the core, then the pixel answering the +1.0 and -1.0 log-intensity ramps at 20 pA, 2 nA and 20 nA at typical on its extracted layout, acknowledged by aer_rx; prints each request and writes `doc/ramps_tt.png` |
| `make test` | pytest on the Python tools, then draws the core and runs `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

Runs outside CI, each recorded under `runs/` with the command that made it:

| command | what it records |
|---|---|
| `make crossed` | each block's shortest bench at eight crossed corners (runs/crossed.md) |
| `make schematic` | every row of the channel on the schematics, for the extraction losses (runs/schematic.md) |
| `make threshold-cold` | the 30-seed threshold at ss_cold (runs/threshold_cold.md) |
| `make intrascene` | both thresholds against the pixel-to-mean photocurrent ratio at tt and ss_hot (runs/intrascene.md) |
| `make noise-shares` | the noise of each device at 200 pA and 70 C, on the schematics (runs/noise_shares.md) |
| `make model` | the model bench at tt and at tt with 70 C, then the model alone: events per cycle against frequency, bandwidth and latency, noise and leak events (runs/model.md) |
| `make error-budget` | the threshold error budget from 30-seed runs of the blocks at tt (runs/error_budget.md) |
| `make curves` | bandwidth and latency against photocurrent, the noise spectrum and the threshold samples on transistors (runs/curves.md; run `make error-budget` first) |
| `make datasheet` | the datasheet's plots from runs/, and its electrical and loop tables from the last sign-off run of the channel |
| `make threshold-sweep` | the threshold and its 30-seed sigma against VthetaR from 0.10 to 0.50 V at tt and ss_hot, with any operating-point fallback counted (runs/threshold_sweep.md) |
| `make abutment` | the kit's DRC deck on a 3 x 3 array of abutted cores (runs/abutment.md) |
| `make aer-rx-sim`, `make aer-rx-flow` | aer_rx's testbench and reset test in Icarus, and its stock OpenROAD flow, by hand |

`make layout` draws the core into `build/gds/` and `doc/core_layout.png`. `make tables` sweeps the
kit's hv transistors into the gm/ID tables in `tools/tables/` (generated files, with their
generator `tools/gmid_sweep.py`), and `make preamp-op` prints the preamplifier's operating point,
currents and saturation margins at the four corners.

## Pixel ports

| port | direction | level | function |
|---|---|---|---|
| pd | in | about 0.55 V | photodiode cathode, 20 pA to 20 nA |
| vg_pr | bias | vdd - 1.9 V | feedback transistor gate, from a vdd-referenced replica |
| vb_pr | bias | | kept in the port list, unused by the diode-loaded clamp |
| vadc1 | bias, current | 1.7 to 2.4 V | sources the stage-1 current, about 0.28 uA, from the adaptation buffer |
| vadc2 | bias, current | 0.8 to 1.0 V | sinks the stage-2 current, about 0.28 uA, into the adaptation buffer |
| vb_sf | bias | NMOS gate | follower current, 100 nA |
| vref, von, voff | bias | 1.5 V, vref - 0.33 V, vref + 0.33 V | reset level and thresholds |
| vb_diff, vb_cmp | bias | NMOS gates | 60 nA and 100 nA units |
| vb_refr | bias | PMOS gate | refractory recharge and the current limit of each handshake stage, about 5.5 us at 0.6 nA on the drawn handshake |
| ack | in | 0 to vdd, active high | acknowledge, resets the differencing stage; the periphery must hold it high while the adaptation cell's boost is on |
| req_on_n, req_off_n | out, open drain | idle at vdd, pulled up in the periphery | ON and OFF requests, active low |
| vdd, vss | supply | 3.0 to 3.6 V | |

The request lines idle at vdd, up to 3.6 V, so aer_rx (on vddd, 1.08 to 1.32 V) never sees them
directly. Each passes through `req_receiver`, two inverters of hv transistors supplied from vddd,
and the ack from aer_rx goes back through an hv level shifter. While boost is on, the adaptation
loops move vo by many thresholds, so the pixel must stay in reset or it fires at every step.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file: photoreceptor, preamp, differencing, comparator, handshake, feedback_amp, req_receiver (leaves), pixel and adaptation (levels above) |
| `layout/` | the core's gdstk script and the KLayout PCell maker it calls |
| `rtl/` | aer_rx |
| `tb/` | aer_rx's self-checking testbench and reset test |
| `flow/` | aer_rx's configuration and constraints for the stock OpenROAD flow |
| `benches/` | ngspice decks, one a bench, and the bench periphery (photodiode model, bias masters, pull-ups, level shifter, loop-back, the lumped array load, the row's strap ladders and pixel sites; the row netlists row_*.spice are generated by `tools/array_rows.py`) |
| `signoff/` | the configurations (the channel, each drawn block, the crossed-corner cases), the locked limits copied unchanged, and the open items |
| `runs/` | records of the runs outside CI, and the configurations of the crossed-corner sweep and the error budget |
| `tools/` | sizing sweeps and tables, the preamplifier operating-point script, the main-job script, the intra-scene sweep, the model with its bench, the error budget, the datasheet's curves, plots and tables, aer_rx's bench and flow scripts, the event-charge bench, the threshold sweep's record, the row netlist generator and the abutment DRC record |
| `tests/` | pytest for the Python tools and the layout script, test cases, and the planted faults |
| `doc/` | datasheet, design review table, design failures, plots |
