#!/usr/bin/env python3
"""The pixel model alone: events per cycle of a sinusoid, bandwidth and latency, and noise events."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model  # noqa: E402

AMPLITUDE = 0.5  # ln-intensity amplitude, so 1.0 peak to peak
FREQUENCIES_HZ = 10 ** np.arange(0.0, 5.01, 0.5)
SINE_CURRENTS = {"20p": 20e-12, "2n": 2e-9, "20n": 20e-9}
LATENCY_CURRENTS = [20e-12, 63.2e-12, 200e-12, 632e-12, 1e-9, 2e-9, 6.32e-9, 20e-9]
CYCLES = 3  # the first settles, the others are counted
SINE_SAMPLES = 1000  # per period
SINE_STEP_LIMIT_S = 1e-6
NOISE_DURATION_S = 60.0
NOISE_STEP_S = 10e-6
SEED = 1


def events_per_cycle(pixel, frequency, seed=SEED):
    period = 1.0 / frequency
    dt = min(period / SINE_SAMPLES, SINE_STEP_LIMIT_S)
    time = np.arange(int(round(CYCLES * period / dt)) + 1) * dt
    events = pixel.run(AMPLITUDE * np.sin(2 * np.pi * frequency * time), dt, seed=seed)
    counted = events.times >= period
    return (np.sum(events.polarity[counted] > 0) / (CYCLES - 1),
            np.sum(events.polarity[counted] < 0) / (CYCLES - 1))


def noise_events(pixel, seed=SEED):
    """ON and OFF events per second under constant light."""
    count = int(round(NOISE_DURATION_S / NOISE_STEP_S)) + 1
    events = pixel.run(np.zeros(count), NOISE_STEP_S, seed=seed)
    return events.on_count / NOISE_DURATION_S, events.off_count / NOISE_DURATION_S


def tables(typical, hot):
    lines = ["## Events per cycle", "",
             "| frequency_hz | " + " | ".join(f"on_{name} | off_{name}" for name in SINE_CURRENTS) + " |",
             "|---|" + "---|" * (2 * len(SINE_CURRENTS))]
    pixels = {name: model.Pixel(typical, iph) for name, iph in SINE_CURRENTS.items()}
    for frequency in FREQUENCIES_HZ:
        cells = []
        for pixel in pixels.values():
            cells.extend(f"{value:g}" for value in events_per_cycle(pixel, frequency))
        lines.append(f"| {frequency:.4g} | " + " | ".join(cells) + " |")
    lines += ["", f"A sinusoid of {AMPLITUDE} in ln intensity ({2 * AMPLITUDE} peak to peak) at typical, "
              f"{CYCLES} periods, of which the first is left out of the count. Noise is drawn up to the Nyquist "
              f"frequency of the time step, at most {SINE_STEP_LIMIT_S * 1e6:g} us.", ""]

    lines += ["## Bandwidth and latency", "", "| iph_a | bandwidth_hz | latency_us |", "|---|---|---|"]
    for iph in LATENCY_CURRENTS:
        pixel = model.Pixel(typical, iph)
        latency = pixel.step_latency()
        shown = f"{latency * 1e6:.4g}" if latency is not None else "no event"
        lines.append(f"| {iph:.3g} | {pixel.photoreceptor_bandwidth_hz():.4g} | {shown} |")
    lines += ["", "The bandwidth is the -3 dB frequency of the model's two photoreceptor poles, from ln I to vph, "
              "as the transistor curve is measured. The chain pole then limits the response at vdiff. The latency "
              "runs from the middle of a +0.5 step with a 100 ns edge to the ON request, without noise.", ""]

    lines += ["## Noise events", "", "| case | iph_a | temp_c | on_per_s | off_per_s |", "|---|---|---|---|---|"]
    cases = [("200p_70c", hot, 200e-12)] + [(f"{name}_typical", typical, iph) for name, iph in
                                            (("20p", 20e-12), ("200p", 200e-12), ("2n", 2e-9), ("20n", 20e-9))]
    shares = []
    for case, params, iph in cases:
        pixel = model.Pixel(params, iph)
        on_rate, off_rate = noise_events(pixel)
        lines.append(f"| {case} | {iph:.3g} | {params['temp_c']:g} | {on_rate:.4g} | {off_rate:.4g} |")
        full = model.noise_rms(params, iph)
        kept = model.noise_rms(params, iph, 0.5 / NOISE_STEP_S)
        shares.append(f"{case} {full:.4f} rms, {100 * kept / full:.0f}% of it below {0.5 / NOISE_STEP_S / 1e3:g} kHz")
    drift = []
    for name, params in (("typical", typical), ("70 C", hot)):
        pixel = model.Pixel(params, 200e-12)
        if params["leak_v_per_s"] > 0:
            period = ((pixel.off_trip - pixel.reset_level) / params["leak_v_per_s"] + params["latency_off_s"]
                      + params["refractory_s"])
            drift.append(f"every {period:.3g} s at {name}")
    lines += ["", f"Constant light for {NOISE_DURATION_S:g} s in steps of {NOISE_STEP_S * 1e6:g} us, seed {SEED}. "
              "Noise in ln-intensity units from 1 Hz to 1 MHz: " + "; ".join(shares) + "."]
    if drift:
        lines += ["", "Without noise, the leakage of the floating node alone would give an OFF event "
                  + " and ".join(drift) + "."]
    lines.append("")
    return lines


def describe(name, params):
    return (f"- {name}: A_T {params['a_t']:.4g}, ON and OFF thresholds "
            f"{model.Pixel(params, 2e-9).theta_on:.4f} and {model.Pixel(params, 2e-9).theta_off:.4f}, "
            f"k_bw {params['k_bw_hz_per_a']:.4g} Hz/A, f2 {params['f2_hz']:.4g} Hz, chain pole "
            f"{params['f_chain_hz']:.4g} Hz, refractory {params['refractory_s'] * 1e6:.3g} us, leakage drift "
            f"{params['leak_v_per_s']:.3g} V/s at {params['temp_c']:g} C")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--typical", required=True, help="parameter file of the typical corner")
    parser.add_argument("--hot", required=True, help="parameter file of the typical corner at 70 C")
    parser.add_argument("--out", required=True, help="markdown file to write")
    parser.add_argument("--made-by", default="", help="the command that ran this, named in the file")
    parser.add_argument("--bench-output", action="append", default=[],
                        help="what the model bench printed for a parameter file, copied into the file")
    args = parser.parse_args(argv)
    try:
        typical = model.read_params(args.typical)
        hot = model.read_params(args.hot)
        printed = []
        for path in args.bench_output:
            if not Path(path).is_file():
                raise ValueError(f"no bench output {path}")
            printed += ["", f"{path}:", "", "```", *Path(path).read_text().strip().splitlines(), "```"]
        body = tables(typical, hot)
    except ValueError as error:
        sys.exit(f"model_alone: {error}")
    if printed:
        body += ["## Bench figures", "", "The model bench's figures on the transistors, as it printed them."] + printed

    made = f"Made by `{args.made_by}` from" if args.made_by else "Made by tools/model_alone.py from"
    text = ["# Pixel model alone", "",
            f"{made} the parameters that the model bench measured on the transistors:", "",
            describe(f"typical ({args.typical})", typical), describe(f"typical at 70 C ({args.hot})", hot), "",
            *body]
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(text))
    print("\n".join(text))


if __name__ == "__main__":
    main()
