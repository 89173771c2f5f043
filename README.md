# davpixel-frontend

davpixel-frontend is one dynamic-vision-sensor pixel channel for an event camera on IHP SG13G2. A
photodiode current is turned into a logarithmic voltage, amplified about 8 times by a
strong-inversion preamplifier and 8 times more by an auto-zeroed capacitive differencing stage, and
two comparators raise an ON or OFF request when the change since the last reset exceeds a
threshold. The periphery acknowledges each request, which resets the differencing stage and starts
a refractory delay. A bias-adaptation cell holds the preamplifier's operating point against the
mean photocurrent. The design concern is low noise at low light. Every circuit is hand-written
SPICE on the kit's sg13_hv MOS, cap_cmim and rppd devices, and the event receiver is synthesisable
SystemVerilog.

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

Every figure below comes from the transistor-level schematics with estimated wire loads. Nothing is
drawn or extracted yet, and the Python model does not exist yet. The figures are those of the
sign-off run that `make test` made in a fresh clone on 2026-12-20 (SIGNOFF OPEN, about 11 minutes
on 8 cores), and the tt column comes from the same run's typical points. Figures marked
"outside CI" come from `signoff sim signoff/davpixel.toml BENCH --corner CORNER` runs of the same
circuits. The open items are listed in `signoff/pending`.

| row | limit | tt | worst | corners |
|---|---|---|---|---|
| gain_2n, vph to vdiff at 2 nA | at least 50 V/V | 65.2 | 64.1 (ss_cold) | all four |
| threshold_on | 0.12 to 0.32 | 0.207 | 0.180 (ff_hot), 0.231 (ss_cold) | all four |
| threshold_off | 0.12 to 0.32 | 0.197 | 0.171 (ff_hot), 0.220 (ss_cold) | all four |
| threshold_sigma_on, 30 seeds | at most 0.03 | 0.0059 | 0.0063 at ss_cold, outside CI | tt |
| threshold_sigma_off, 30 seeds | at most 0.03 | 0.0061 | 0.0065 at ss_cold, outside CI | tt |
| latency_1n, +0.5 step at 1 nA | at most 20 us | 1.75 us | 1.93 us (ss_hot) | all four |
| noise_200p at 200 pA and 70 C, an estimate from .noise | at most 0.04 rms | 0.0147 | 0.0149 (ff_hot) | tt, ss_hot, ff_hot |
| idle_current at 20 nA and 3.3 V | at most 2.5 uA | 1.32 uA | | tt |
| noise_200p_stretch | at most 0.025 rms (stretch) | 0.0147 | 0.0149 (ff_hot) | tt, ss_hot, ff_hot |
| latency_10n_stretch | at most 5 us (stretch) | 1.32 us | 1.44 us (ss_cold) | all four |
| ramp_on, ramp_off at 20 pA, 2 nA and 20 nA | 3 to 9 events | 4 to 5 | 4 to 6 | all four |
| ramp_wrong | none | 0 | 0 | all four |
| threshold_slope_on, threshold_slope_off | 0.9 to 1.1 | 1.013, 1.036 | | tt |
| photoreceptor_peaking at 20 pA to 20 nA | at most 1 dB | 0.12 dB | 0.26 dB (ss_cold, 20 nA) | all four |
| differencing_reset_peaking | at most 1 dB | 0.02 dB | 0.42 dB (ff_hot) | all four |
| differencing_hold_peaking | at most 1 dB | 0.0001 dB | 0.0002 dB (ss_hot) | all four |
| adaptation_corner | at most 0.1 Hz | 0.045 Hz | 0.059 Hz (ff_hot) | all four |
| adaptation_peaking | at most 1 dB | 0 dB | 0 dB | all four |
| startup_settle | at most 100 ms | 4.5 ms | 5.1 ms (ff_hot) | all four |
| startup_stuck | none | 0 | 0 | all four |

Rows of the project's own, from the design review:

| row | limit | tt | worst | corners |
|---|---|---|---|---|
| clamp_gain at 200 pA and 70 C | 5 to 10 V/V | 6.35 | 6.32 (ff_hot) | tt, ss_hot, ff_hot |
| vph_slope, 20 pA to 20 nA | within 5% of UT | 1.8% | 3.2% (ff_hot) | all four |
| gain_intrascene, pixel at 0.67 nA and 6 nA, mean 2 nA | at least 50 V/V | 58.6 | 57.6 at ss_hot, outside CI | tt |
| preamp_gain | at least 7.0 V/V | 8.15 | 8.01 (ss_cold) | all four |
| noise and hold anchors, vdiff - vref | within 50 mV | 35 and 36 mV | 39 mV (ss_cold) | as their benches |
| noise and hold anchors, high-pass corner | at most 0.3 Hz | 0.19 and 0.03 Hz | 0.22 Hz (ff_hot) | as their benches |
| request_logic_level, receiver output above vddd | at most 10% | 2.1% | 3.4% at ss_hot, outside CI | tt |

The rows of the Python model, the event receiver's self-checking bench and its flow are not built
yet; they stand in `signoff/pending` with the layout, the error budget and the planted faults.
`make threshold-cold` runs the 30-seed threshold at ss_cold, outside CI. `doc/ramps_tt.png` shows
vph, vdiff and the requests of `make run` at typical.

## Tools and commands

The project needs `signoff`, the sign-off command installed on the machine. It judges every row
of the specification from the benches in `benches/`, and only its last line SIGNOFF PASS means
signed off. SIGNOFF OPEN means that all that failed is listed in `signoff/pending`. It also needs
ngspice 45 with its Icarus Verilog co-simulation (`ivlng`), Icarus Verilog 13, the IHP SG13G2 kit
under `$PDK_ROOT`, GNU make and Python 3 with numpy, scipy, matplotlib and pytest (gdstk is
installed for the layout script to come).

On a fresh machine with those tools:

| command | what it does |
|---|---|
| `make run` | the pixel answering the +1.0 and -1.0 log-intensity ramps at 20 pA, 2 nA and 20 nA at typical, acknowledged by aer_rx; prints each request and writes `doc/ramps_tt.png` |
| `make test` | pytest on the Python tools, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`make tables` sweeps the kit's hv transistors into the gm/ID tables in `tools/tables/` (generated
files, with their generator `tools/gmid_sweep.py`), and `make preamp-op` prints the preamplifier's
operating point, currents and saturation margins at the four corners.

## Pixel ports

| port | direction | level | function |
|---|---|---|---|
| pd | in | about 0.55 V | photodiode cathode, 20 pA to 20 nA |
| vg_pr | bias | vdd - 1.9 V | feedback transistor gate, from a vdd-referenced replica |
| vb_pr | bias | | kept in the port list, unused by the diode-loaded clamp of this first cut |
| vadc1 | bias, current | 1.7 to 2.4 V | sources the stage-1 current, about 0.28 uA, from the adaptation buffer |
| vadc2 | bias, current | 0.8 to 1.0 V | sinks the stage-2 current, about 0.28 uA, into the adaptation buffer |
| vb_sf | bias | NMOS gate | follower current, 100 nA |
| vref, von, voff | bias | 1.5 V, vref - 0.33 V, vref + 0.33 V | reset level and thresholds |
| vb_diff, vb_cmp | bias | NMOS gates | 60 nA and 100 nA units |
| vb_refr | bias | PMOS gate | refractory recharge, about 5 us at 1 nA |
| ack | in | 0 to vdd, active high | acknowledge, resets the differencing stage |
| req_on_n, req_off_n | out, open drain | idle at vdd, pulled up in the periphery | ON and OFF requests, active low |
| vdd, vss | supply | 3.0 to 3.6 V | |

The request lines idle at vdd, up to 3.6 V, so aer_rx (on vddd, 1.08 to 1.32 V) never sees them
directly. Each passes through `req_receiver`, two inverters of hv transistors supplied from vddd,
and the ack from aer_rx goes back through an hv level shifter.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file: photoreceptor, preamp, differencing, comparator, handshake, feedback_amp, req_receiver (leaves), pixel and adaptation (levels above) |
| `rtl/` | aer_rx |
| `benches/` | ngspice decks, one a bench, and the bench periphery (photodiode model, bias masters, pull-ups, level shifter, loop-back) |
| `signoff/` | the configuration, the locked limits copied unchanged, and the open items |
| `tools/` | sizing sweeps and tables, the preamplifier operating-point script, the main-job script |
| `tests/` | pytest for the Python tools |
| `doc/` | design review table, design failures, plots |
