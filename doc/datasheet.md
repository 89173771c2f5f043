# davpixel-frontend datasheet

davpixel-frontend is one dynamic-vision-sensor pixel channel for an event camera on IHP SG13G2,
built from sg13_hv MOS and cap_cmim on a single 3.0 to 3.6 V supply. The photodiode current is
turned into a logarithmic voltage by a source-driven photoreceptor with a clamp amplifier,
amplified about 8 times by a strong-inversion preamplifier (two source-follower and
common-source stages) and 8 times more by a capacitive differencing stage with C1/C2 = 8, which
its own reset switch auto-zeroes after every event. Two comparators raise an ON request when the
log intensity has risen by the ON threshold since the last reset, and an OFF request when it has
fallen by the OFF threshold. The periphery acknowledges each request, which resets the
differencing stage and starts a refractory delay. A bias-adaptation cell, outside the pixel, holds
the preamplifier's operating point against the mean photocurrent.

Every figure below names the run that made it and whether it comes from the model, the
schematic or the extracted layout. "Extracted core" means the flat extraction of the drawn pixel
core (blocks 1 to 4 with their capacitors) with the adaptation cell and the request receivers
as schematics. Noise figures are estimates from .noise on transistors, because ngspice has no
periodic noise analysis and its devices are silent in transient.

```
            vg_pr vb_pr   vadc1 vadc2           vref   von voff      vb_refr   ack
              |     |       |     |              |      |   |          |        |
 photodiode +--------------+ +-------------+ C1 +-------------+ +------------+ +------------+
 model ---->| photoreceptor|-| preamp      |-||-| differencing|-| comparators|-| handshake  |--> req_on_n
  (pd)      | clamp A ~ 6  | | SF-CS-SF-CS |    | 7T amplifier| | ON, OFF    | | refractory |--> req_off_n
            +--------------+ +-------------+    | reset switch| +------------+ +------------+
                          vph      ^     ^  vo  +-------------+ vdiff      rst <-----+
 mean photo- +---------------------+-----+-+
 diode ----->| adaptation: replica and two  |
  (pdm)      | pA feedback loops, buffers   |
             +------------------------------+
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| pd | in | about 0.55 V | photodiode cathode, 20 pA to 20 nA |
| vg_pr | bias | vdd - 1.9 V | feedback transistor gate |
| vb_pr | bias | not connected | kept in the port list, unused by the diode-loaded clamp |
| vadc1 | bias, current | 1.7 to 2.4 V | sources the stage-1 current from the adaptation cell |
| vadc2 | bias, current | 0.8 to 1.0 V | sinks the stage-2 current into the adaptation cell |
| vb_sf | bias | NMOS gate | follower current |
| vref | bias | 1.5 V | reset level of vdiff |
| von, voff | bias | vref - VthetaR, vref + VthetaR | ON and OFF thresholds |
| vb_diff, vb_cmp | bias | NMOS gates | differencing amplifier and comparator currents |
| vb_refr | bias | PMOS gate | refractory recharge current |
| ack | in | 0 to vdd, active high | acknowledge, resets the differencing stage |
| req_on_n, req_off_n | out, open drain | idle at vdd through the periphery's pull-up | ON and OFF requests, active low |
| vdd, vss | supply | 3.0 to 3.6 V | |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 3.0 | 3.3 | 3.6 | V |
| temperature | 0 | 27 | 70 | C |
| photocurrent | 0.02 | | 20 | nA |
| photodiode junction capacitance | | 150 | | fF |
| pixel-to-mean photocurrent ratio for thresholds within 0.12 to 0.32 (tt) | 1/33 | 1 | 10 | |
| periphery logic supply vddd | 1.08 | 1.2 | 1.32 | V |

The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C), ss_hot (3.0 V, 70 C) and ff_hot (3.6 V,
70 C), with the passives at typ, wcs, wcs and bcs.

vdd must be a quiet analog supply. The pixel has no supply rejection in its band, because vo follows
vdd through stage 2's diode-connected PMOS load, the differencing stage multiplies that by
C1/C2 = 8, and the adaptation loops return vo only over seconds. A small fast step on vdd therefore
fires events in every pixel of the array at once. The allowed ripple is not characterised.

## Bias settings

Each bias line is the gate of a diode-connected master of the slave's own type, fed by the current
below, so a corner moves the line's voltage and not the slave's current. A slave drawn as series
segments has a master of the same segments. The slave currents are those of the supply bench and
`make preamp-op` at the four corners.

| line | master | current into the master | slave current in the pixel |
|---|---|---|---|
| vg_pr | replica of the photoreceptor load (two 0.4u/5u PMOS in series, 80 nA) and feedback transistor (5u/0.5u, 2 fingers, 20 nA) | 80 nA and 20 nA | about 100 nA in the clamp load |
| vb_sf | two 2u/4u NMOS in series, as the preamplifier's sink | 100 nA | 100.6 to 102.2 nA in each follower |
| vref1 | four 0.4u/5u NMOS in series, a copy of load 1 | 280 nA | 280.6 to 281.2 nA in stage 1 |
| vref2 | two 0.4u/5u PMOS in series, a copy of load 2 | 280 nA | 281.5 to 281.6 nA in stage 2 |
| vb_diff | 0.5u/4u NMOS | 60 nA | differencing amplifier |
| vb_cmp | 0.5u/4u NMOS | 100 nA | each comparator |
| vb_refr | 0.3u/4u PMOS | 0.6 nA | refractory recharge and the current limit of each handshake stage, about 5.5 us |
| vb_fb | 0.5u/4u NMOS | 75 pA | adaptation feedback amplifiers |
| boost | 1u/4u NMOS | 3 uA, for 20 ms after vdd has risen | adaptation feedback amplifiers |
| request pull-up | 0.5u/4u PMOS | 0.5 uA | one pull-up a request line |

The thresholds are set once from the typical gain: VthetaR = 0.20 · A_T · UT = 0.330 V with
A_T = 64 and UT = 25.9 mV, so von = 1.17 V and voff = 1.83 V around vref = 1.5 V, each line driven
through 10 kOhm. The same settings hold at every corner, and the thresholds are untrimmed. The
segmented masters lowered the typical gain to 62.7 V/V, so the nominal threshold at tt is now 0.204.

## Electrical characteristics

Minimum, typical and maximum over the four corners. "Extracted leaves" means benches that chain
the drawn leaves themselves.

<!-- electrical table: generated by `make datasheet` (tools/datasheet_table.py) -->
| parameter | min | typ | max | unit | from |
|---|---|---|---|---|---|
| Gain from vph to vdiff at 2 nA | 60.9 | 62.7 | 64 | V/V | extracted core, the fresh-clone sign-off run of 2026-12-21 |
| Preamplifier gain at the mean photocurrent | 7.66 | 7.88 | 8.05 | V/V | extracted core, the fresh-clone sign-off run of 2026-12-21 |
| Gain of a pixel at 1/3 and 3 times the mean (tt) | 56 | 56 to 68.6 | 68.6 | V/V | extracted core, the fresh-clone sign-off run of 2026-12-21 |
| ON threshold at 2 nA, VthetaR set for 0.20 at tt | 0.185 | 0.214 | 0.241 |  | extracted core, the fresh-clone sign-off run of 2026-12-21 |
| OFF threshold at 2 nA, VthetaR set for 0.20 at tt | 0.181 | 0.211 | 0.235 |  | extracted core, the fresh-clone sign-off run of 2026-12-21 |
| ON threshold sigma, 30 seeds (tt) | 0.00528 | 0.00528 | 0.00528 |  | extracted core, the fresh-clone sign-off run of 2026-12-21 |
| OFF threshold sigma, 30 seeds (tt) | 0.00589 | 0.00589 | 0.00589 |  | extracted core, the fresh-clone sign-off run of 2026-12-21 |
| Threshold slope against VthetaR, ON (tt) | 1.01 | 1.01 | 1.01 |  | extracted core, the fresh-clone sign-off run of 2026-12-21 |
| Threshold slope against VthetaR, OFF (tt) | 1.03 | 1.03 | 1.03 |  | extracted core, the fresh-clone sign-off run of 2026-12-21 |
| Latency, +0.5 step at 1 nA | 2.72 | 2.84 | 3.11 | us | extracted core, the fresh-clone sign-off run of 2026-12-21 |
| Latency, +0.5 step at 10 nA | 2.2 | 2.39 | 2.64 | us | extracted core, the fresh-clone sign-off run of 2026-12-21 |
| Input-referred noise, 200 pA, 70 C, 1 Hz to 1 MHz (.noise estimate) | 0.0126 | 0.0127 | 0.0128 | rms | extracted leaves chained with estimated wires, the fresh-clone sign-off run of 2026-12-21 |
| Idle supply current, 20 nA, 3.3 V (tt) | 1.38 | 1.38 | 1.38 | uA | extracted core, the fresh-clone sign-off run of 2026-12-21 |
| ON events per ramp, 20 pA to 20 nA (tt) | 4 | 4 | 4 |  | extracted core, the fresh-clone sign-off run of 2026-12-21 |
| OFF events per ramp, 20 pA to 20 nA (tt) | 4 | 4 to 5 | 5 |  | extracted core, the fresh-clone sign-off run of 2026-12-21 |
| Reset kick at 20 pA, in log contrast | 0.00281 | 0.00342 | 0.0044 |  | extracted core, the fresh-clone sign-off run of 2026-12-21 |
| Photoreceptor clamp gain, 200 pA, 70 C | 6.21 | 6.23 | 6.25 | V/V | extracted leaves, the fresh-clone sign-off run of 2026-12-21 |
| Photoreceptor slope error, 20 pA to 20 nA | 1.37 | 1.77 | 2.09 | % | extracted leaves, the fresh-clone sign-off run of 2026-12-21 |
| Photoreceptor peaking, 20 pA to 20 nA | 0 | 0 to 0.174 | 0.331 | dB | extracted leaves, the fresh-clone sign-off run of 2026-12-21 |
| Photoreceptor phase margin, 20 pA to 20 nA | 59.2 | 61 to 89.8 | 89.8 | deg | extracted leaves, the fresh-clone sign-off run of 2026-12-21 |
| Differencing peaking in reset | 0.515 | 0.61 | 0.726 | dB | extracted leaves, the fresh-clone sign-off run of 2026-12-21 |
| Differencing phase margin in reset | 55 | 56 | 56.8 | deg | extracted leaves, the fresh-clone sign-off run of 2026-12-21 |
| Differencing peaking in hold | 0.000493 | 0.000493 | 0.00076 | dB | extracted leaves, the fresh-clone sign-off run of 2026-12-21 |
| Adaptation corner, each loop from its own reference with the other loop closed | 0.0351 | 0.0424 | 0.0561 | Hz | schematic, the fresh-clone sign-off run of 2026-12-21 |
| Adaptation peaking, each loop from its own reference with the other loop closed | 2.91e-10 | 2.91e-10 | 4.72e-09 | dB | schematic, the fresh-clone sign-off run of 2026-12-21 |
| Adaptation loop 1 phase margin | 90 | 90 | 90 | deg | schematic, the fresh-clone sign-off run of 2026-12-21 |
| Adaptation loop 2 phase margin | 90 | 90 | 90.1 | deg | schematic, the fresh-clone sign-off run of 2026-12-21 |
| vadc buffer 1 phase margin | 83.7 | 83.8 | 83.9 | deg | schematic, the fresh-clone sign-off run of 2026-12-21 |
| vadc buffer 2 phase margin | 83.1 | 83.1 | 83.4 | deg | schematic, the fresh-clone sign-off run of 2026-12-21 |
| Pixels at the mean on one adaptation cell sized for 4096 | 16384 | 16384 | 16384 |  | schematic and extracted leaves, the fresh-clone sign-off run of 2026-12-21 |
| Replica move, 4096 pixels at a tenth of the mean | 0.00367 | 0.00743 | 0.0245 | mV | schematic and extracted leaves, the fresh-clone sign-off run of 2026-12-21 |
| vadc1 current of one pixel | 0.28 | 0.28 | 0.282 | uA | extracted leaves, the fresh-clone sign-off run of 2026-12-21 |
| vadc2 current of one pixel | 0.276 | 0.279 | 0.28 | uA | extracted leaves, the fresh-clone sign-off run of 2026-12-21 |
| Adaptation cell's own supply current | 2.15 | 2.15 | 2.15 | uA | schematic, the fresh-clone sign-off run of 2026-12-21 |
| Extra supply charge of one event at 2 nA | 0.258 | 0.323 | 0.406 | pC | extracted core, the fresh-clone sign-off run of 2026-12-21 |
| Refractory time in the pixel at 2 nA | 5.48 | 5.74 | 5.85 | us | extracted core, the fresh-clone sign-off run of 2026-12-21 |
| Quiet pixel's vdiff, 63 neighbours stepping by -1.0 on the shared lines | 22.3 | 26.1 | 31.6 | mV | extracted core, the fresh-clone sign-off run of 2026-12-21 |
| Quiet pixel's vdiff, 64 pending requests served in turn on the rails | 40.1 | 45.8 | 54.6 | mV | extracted core, the fresh-clone sign-off run of 2026-12-21 |
| Start-up settling of vadc1 and vadc2 | 3.85 | 4.76 | 5.18 | ms | extracted core, the fresh-clone sign-off run of 2026-12-21 |
| Model ON threshold against the transistors (tt) | 4.89 | 4.89 | 4.89 | % | model against the extracted core, the fresh-clone sign-off run of 2026-12-21 |
<!-- end of electrical table -->

## Feedback loops

Each loop's phase margin comes from its closed-loop .ac response beside its peaking row. The loops
run wholly inside their cells, so they cannot be broken from the bench. With no path around the
loop the closed-loop response is H0 · T/(1 + T), so the benches recover the loop gain as
T = H/(H0 - H), with H0 the response at low frequency (1 for the followers). The photoreceptor's
margin is the worst over 20 pA to 20 nA, and it is lowest at 20 nA.

<!-- loop table: generated by `make datasheet` (tools/datasheet_table.py) -->
| loop | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Photoreceptor, 20 pA to 20 nA | 61 deg, 0.17 dB | 59 deg, 0.33 dB | 61 deg, 0.21 dB | 63 deg, 0.04 dB |
| Differencing amplifier in reset | 56 deg, 0.61 dB | 57 deg, 0.56 dB | 57 deg, 0.51 dB | 55 deg, 0.73 dB |
| Adaptation loop 1 | 90 deg, 0.00 dB | 90 deg, 0.00 dB | 90 deg, 0.00 dB | 90 deg, 0.00 dB |
| Adaptation loop 2 | 90 deg, 0.00 dB | 90 deg, 0.00 dB | 90 deg, 0.00 dB | 90 deg, 0.00 dB |

Worst phase margin and peaking over each loop's photocurrents and temperatures, the fresh-clone sign-off run of 2026-12-21.
<!-- end of loop table -->

## Threshold error budget

From `make error-budget` (runs/error_budget.md): 30 fixed mismatch seeds at tt on the extracted
core, except the comparators, which run on the extracted comparator leaf. Errors are in natural-log
contrast.

| source | sigma ON | sigma OFF | systematic ON | systematic OFF |
|---|---|---|---|---|
| front-end gain (A_PR times preamplifier), 2.5% | 0.0050 | 0.0050 | | |
| C1/C2, differencing gain, 0.27% | 0.0005 | 0.0005 | | |
| comparator input offset, 3.7 and 3.2 mV | 0.0022 | 0.0019 | -0.0005 | -0.0005 |
| differencing amplifier offset in reset, 2.7 mV | 0.0016 | 0.0016 | +0.0003 | -0.0003 |
| reset charge injection, 9.5 mV | 0.0001 | 0.0001 | +0.0057 | -0.0057 |
| root sum of squares | 0.0057 | 0.0056 | | |
| measured threshold sigma | 0.0068 | 0.0062 | | |
| rms noise, 200 pA, 70 C | 0.0134 | 0.0134 | | |

The listed sources account for 85% (ON) and 91% (OFF) of the measured sigma, which is under a
quarter of the limit of 0.03. The reset charge injection is nearly the same in every pixel. It
widens the ON threshold and narrows the OFF threshold by about 0.006. The rms noise is more than
twice the mismatch, but it is far from the thresholds (0.20 is 15 times its rms), so it gives no noise events
(see the model below).

## Threshold against VthetaR

From `make threshold-sweep` (runs/threshold_sweep.md): the threshold bench on the extracted core
of the array-ready channel (starved handshake, array-sized adaptation cell, straps) with 30 fixed
mismatch seeds at each setting of VthetaR, at tt and ss_hot. All 310 runs converged without
ngspice's transient fallback and gave both thresholds. The thresholds are natural-log contrast,
each cell the mean and then the sigma.

| VthetaR (V) | ON, tt | OFF, tt | ON, ss_hot | OFF, ss_hot |
|---|---|---|---|---|
| 0.10 | 0.070, 0.0031 | 0.063, 0.0036 | 0.062, 0.0026 | 0.056, 0.0031 |
| 0.20 | 0.132, 0.0039 | 0.127, 0.0044 | 0.117, 0.0031 | 0.113, 0.0038 |
| 0.33 | 0.213, 0.0053 | 0.209, 0.0059 | 0.188, 0.0040 | 0.186, 0.0049 |
| 0.40 | 0.256, 0.0061 | 0.254, 0.0067 | 0.227, 0.0047 | 0.225, 0.0055 |
| 0.50 | 0.319, 0.0075 | 0.317, 0.0080 | 0.282, 0.0056 | 0.280, 0.0063 |

The threshold grows with VthetaR at about 1/(A_T·UT), and its sigma grows with it, because the
front-end gain spread, the largest share of the error budget, scales the whole threshold.

## Model

The Python model (tools/model.py) maps a log-intensity waveform to ON and OFF events. It has the
photoreceptor's pole proportional to the photocurrent, its second pole, one pole for the
preamplifier and the held differencing stage, the gain A_T, the reset offset and the comparator
offsets at vdiff, the comparator latency, the refractory time, the floating node's leakage drift,
and input-referred noise drawn with a fixed seed from the .noise spectrum. The model bench measures
every parameter on the transistors at the same corner, then runs the model and the transistors
(extracted core) on the same ON ramp.

| figure | tt | tt at 70 C | source |
|---|---|---|---|
| model ON threshold against the transistors | 5.0% | 4.0% | model and extracted core, `make model` (runs/model.md) |
| A_T | 62.6 | 63.3 | extracted core |
| photoreceptor pole per ampere | 2.63e14 Hz/A | 2.20e14 Hz/A | extracted leaves |
| chain pole (preamplifier and held differencing stage) | 54 kHz | 47 kHz | extracted leaves |
| refractory time | 4.8 us | 4.6 us | extracted core |
| leakage drift of vdiff | 0.012 V/s | 0.075 V/s | extracted differencing leaf |
| input-referred noise at 200 pA | 0.0137 rms | 0.0127 rms | extracted leaves, .noise |

The row model_threshold (at most 10% at tt) is judged in the sign-off run, and the electrical
table above gives its figure.

### Leak and noise events

The floating node's junction leakage drifts vdiff toward the OFF threshold. From the drift alone the
model gives an OFF event every 26.4 s at 27 C and every 4.2 s at 70 C. Its 60 s runs at constant
light, with noise, count 2 OFF events at 27 C (at 20 pA, 200 pA, 2 nA and 20 nA alike) and 15 at
200 pA and 70 C, and no ON event. The noise adds no events, because the thresholds lie at least
11 times its rms away (0.018 rms at 20 pA). Source: the model, `make model` (runs/model.md).

### Events per cycle

A sinusoid of 0.5 in natural-log intensity (1.0 peak to peak) gives 4 to 5 ON and OFF events per
cycle at low frequency at every photocurrent. At 20 pA the count halves near 3 kHz, below the
photoreceptor's 5.3 kHz bandwidth. At 2 nA and 20 nA the chain pole near 54 kHz limits it, and
one event per cycle remains at 30 kHz. Source: the model, `make model` (runs/model.md).

![events per cycle](events_per_cycle.png)

## Curves

Bandwidth from the photocurrent to vph (extracted photoreceptor with the preamplifier as load) and
latency from a +0.5 step to the ON request (extracted core), against photocurrent at tt, from
`make curves` (runs/curves.md). The model's curves (dashed) are the -3 dB frequency of its two
photoreceptor poles and its latency, from `make model` (runs/model.md). The bandwidths agree
within 8%. The model's latency is 18 to 30% short, because it takes the comparator and request
delay (0.18 us) from a step of 0.66 V at the comparators alone, while in the channel vdiff crosses
the threshold with little overdrive.

![bandwidth and latency](bandwidth_latency.png)

The input-referred noise spectrum at 200 pA and 70 C on the extracted leaves, from `make curves`.
Its square integrates from 1 Hz to 1 MHz to the noise row's 0.0134 rms.

![noise spectrum](noise_spectrum.png)

The ON and OFF thresholds of the 30 mismatch seeds at tt on the extracted core, from
`make error-budget`.

![threshold histogram](threshold_histogram.png)

## Layout

The core (blocks 1 to 4 with their capacitors) is drawn on a pitch of 46.4 x 46.4 um (2153 um2) by
`layout/core.py` from the kit's PCells. The rails and shared lines cross the pitch as straps, so
abutted cores join them along a row: vdd and vss 3.0 um and vadc1 and vadc2 2.0 um of TopMetal2
(0.17 and 0.26 ohm a pixel at the typical sheet resistance), the gate lines 0.3 um of Metal5
(13.6 ohm a pixel). A 3 x 3 array of abutted cores has no DRC error (`make abutment`). C1 and C2 are the inner 3 x 3 of twenty-five 20 fF cap_cmim units, C2 in the
centre, with the floating node on their shared Metal5 plate over a vss Metal4 shield. Every leaf
and the assembled core have zero DRC errors and an LVS match in their own sign-off
configurations. The photodiode is a terminal (pd).

![pixel core layout](core_layout.png)

## Intra-scene range

A pixel whose photocurrent differs from the mean that drives the adaptation cell loses
preamplifier gain. From `make intrascene` (runs/intrascene.md, extracted core), both thresholds
stay within 0.12 to 0.32 from a pixel-to-mean ratio of 1/33 to 10 at tt and of 1/3 to 10 at
ss_hot. A pixel at 1/100 of the mean gives no event. The gain row for a pixel at a third and three
times the mean is in the electrical table.

## Adaptation cell

One adaptation cell serves the whole array. Its pixel count is a parameter (`pixels`, 4096), from
which both vadc buffers are sized: buffer 1's pass device as 10 um for every 16 pixels, and buffer
2's sink, driven by an OTA so that it carries only what the pixels return, as 10 um for every 32
pixels. With every pixel at a tenth of the mean the lines carry 2.2 to 2.3 mA (vadc1) and 3.1 to
3.9 mA (vadc2). The cell's own supply current is 2.15 uA at tt, 0.5 nA for each of 4096 pixels,
which the idle row includes. 4096 pixels at a tenth of the mean move a replica output by at most
0.025 mV, and at the mean one cell drives every count of the fan-out sweep, which stops at 16384
pixels (four times its size), with neither replica output moved by 2 mV.
Each vadc line is taken as 35 pF (64 rows of 2.94 mm and the feeds along two edges at 0.18 fF/um),
and with it the loops keep 90 degrees and each buffer at least 83 degrees of phase margin. Source:
the fanout, adaptation_loop and supply benches of the fresh-clone sign-off run, the cell as a
schematic with the extracted photoreceptor and preamplifier leaves, the array lumped by
current-controlled copies of one front end's pin currents.

After a step of the mean light both loops act on vo together, because vo depends on vadc1 through
stage 1 as well as on vadc2. Loop 2 then removes part of the kick that loop 1 also returns, so vo
returns faster than either loop's corner and overshoots a little before loop 2 takes the excess
back. Every pixel reports the step and then, as the loops return vo, gives about as many events of
the opposite sign over the following seconds. This follows from the two loops' structure. No bench
of the project measures the step response, so its size is not given here.

## Extraction losses

Schematic (`make schematic`, runs/schematic.md) against the extracted core, each at its worst
corner. Losses over 2%:

| row | schematic | extracted | cause |
|---|---|---|---|
| differencing reset peaking | 0.26 dB | 0.73 dB | wiring on the amplifier's mirror node and on vdiff |
| photoreceptor peaking | 0.25 dB | 0.33 dB | wiring on vph adds to C_o |
| latency at 1 nA | 2.87 us | 3.11 us | wiring in the comparators and the handshake |
| threshold sigma, OFF | 0.0054 | 0.0059 | the extracted netlist numbers its devices afresh, so the same seeds give other draws |
| threshold_off at 2 nA, ff_hot | 0.176 | 0.181 | coupling onto the floating node |

The gain loses 0.5% (61.2 against 60.9 V/V at ss_cold). Schematic figures from `make schematic`
and extracted ones from the fresh-clone sign-off run, both on the circuits of the array work.

## Periphery duties

- Boost stays on for 20 ms after vdd has risen, as in the start-up bench, where vadc1 and vadc2
  settle within 5.2 ms (the start-up row of the electrical table). Unboosted, each feedback
  amplifier's tail carries a fraction of a picoampere, so it slews its 60 pF hold node at only
  millivolts a second. Boost released before the loops have settled leaves them to recover at that
  rate, far beyond the start-up time, and the pixel fires continuously meanwhile. No bench of the
  project releases boost early.
- ack must be held high while boost is on, because the boosted loops move vo by many thresholds.
  The start-up bench releases ack and boost together, over 10 us.
- ack swings 0 to vdd, active high. aer_rx drives it from vddd through an hv level shifter.
- Each request line needs a PMOS pull-up to vdd (0.5 uA, 0.5u/4u) and about 100 fF of line. The
  lines idle at vdd, so aer_rx sees them only through hv receivers on vddd.
- aer_rx synchronises both requests in two flops, raises ack for a request, drops it once both
  lines are released, and counts ON and OFF events. Its testbench, reset test and stock-flow
  results at 10 MHz are rows of the sign-off run.
