#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
from pathlib import Path

BOLTZMANN_OVER_Q = 8.617333e-5  # V/K
THETA = 0.20  # design threshold, natural-log contrast
HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")

# FIGURES EACH BENCH MUST PRINT
# A bench voids a run by printing its sentinel, so a sentinel is an error and not a value.
FIGURES = {
    "threshold": ["theta_on", "theta_off"],
    "gain": ["gain_vv", "a_pr", "preamp_gain", "differencing_gain", "total_gain"],
    "budget_comparators": ["offset_on_mv", "offset_off_mv"],
    "budget_reset": ["amp_offset_mv", "injection_mv"],
}
VOID = {"gain_vv": 0.0, "offset_on_mv": 1e3, "offset_off_mv": 1e3, "amp_offset_mv": 1e3, "injection_mv": 1e3}


class BudgetError(ValueError):
    pass


# SIGNOFF OUTPUT
def read_values(path):
    """Rows of spec/values.csv as dicts with a float value."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no values file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != HEADER:
        raise BudgetError(f"{path}: header is not {','.join(HEADER)}")
    found = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(HEADER):
            raise BudgetError(f"{path}:{number}: {len(row)} cells, not {len(HEADER)}")
        entry = dict(zip(HEADER, row))
        entry["value"] = number_of(entry["value"], f"{path}:{number}")
        found.append(entry)
    return found


def row_value(rows, name, source):
    matches = [row["value"] for row in rows if row["row"] == name]
    if len(matches) != 1:
        raise BudgetError(f"{source}: {len(matches)} rows named {name}, not one")
    return matches[0]


def number_of(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BudgetError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BudgetError(f"{where}: not a finite number: {text!r}")
    return value


def read_figures(text, where):
    """The 'name = value' lines that a deck echoes; a name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = number_of(match.group(2), f"{where}: {match.group(1)}")
    return figures


def deck_parameter(run, name):
    deck = (run / "run.sp").read_text() if (run / "run.sp").is_file() else ""
    found = re.search(rf"^\.param {name}=(\S+)", deck, re.M)
    if not found:
        raise BudgetError(f"{run}: no .param {name} in run.sp")
    return number_of(found.group(1), f"{run}: {name}")


def run_facts(run):
    """Seed, temperature and the cells' netlists of one run folder."""
    deck = (run / "run.sp").read_text() if (run / "run.sp").is_file() else ""
    seed = re.search(r"^\.option seed=(\d+)", deck, re.M)
    temperature = re.search(r"^\.temp (\S+)", deck, re.M)
    if not seed or not temperature:
        raise BudgetError(f"{run}: no seed or temperature in run.sp")
    cells = (run / "cells.spice").read_text() if (run / "cells.spice").is_file() else ""
    extracted = sorted(set(re.findall(r"^\* (\w+), extracted by Magic", cells, re.M)))
    return {"seed": int(seed.group(1)), "temp": number_of(temperature.group(1), f"{run}: .temp"),
            "extracted": extracted}


def only_run(base, pattern):
    runs = sorted(base.glob(pattern))
    if len(runs) != 1:
        raise BudgetError(f"{base}: {len(runs)} runs named {pattern}, not one")
    return runs[0]


def read_samples(folder, bench, corner, count):
    """Every sample of one bench at one corner: a list of (facts, figures), sample 1 first."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise BudgetError(f"{base}: no runs of {bench}")
    numbers = {}
    for run in base.iterdir():
        match = SAMPLE.match(run.name)
        if match and match.group(1) == corner:
            numbers[int(match.group(2))] = run
    missing = [number for number in range(1, count + 1) if number not in numbers]
    if missing:
        raise BudgetError(f"{base}: sample {missing[0]} of {count} at {corner} is missing")
    if len(numbers) != count:
        raise BudgetError(f"{base}: {len(numbers)} samples at {corner}, not {count}")

    samples = []
    for number in range(1, count + 1):
        run = numbers[number]
        log = run / "run.log"
        if not log.is_file():
            raise BudgetError(f"{run}: no run.log")
        figures = read_figures(log.read_text(errors="replace"), str(log))
        for name in FIGURES[bench]:
            if name not in figures:
                raise BudgetError(f"{log}: no {name}")
            if name in VOID and figures[name] == VOID[name]:
                raise BudgetError(f"{log}: {name} is void ({figures[name]:g})")
        samples.append((run_facts(run), figures))
    return samples


def bench_folder(folders, bench):
    holding = [folder for folder in folders if (Path(folder) / "spec" / bench).is_dir()]
    if len(holding) != 1:
        raise BudgetError(f"{len(holding)} of the folders {', '.join(folders)} hold runs of {bench}, not one")
    return holding[0]


# STATISTICS
def mean_sigma(values):
    """Mean and sample standard deviation (n - 1), as signoff gives a row's sigma."""
    values = list(values)
    if len(values) < 2:
        raise BudgetError("a sigma needs at least two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


# BUDGET
def budget(samples, theta=THETA):
    """Rows of the budget from the samples of each bench, in log contrast."""
    gain = [figures for _, figures in samples["gain"]]
    kelvin = samples["gain"][0][0]["temp"] + 273.15
    swing_mean, _ = mean_sigma(figures["total_gain"] * BOLTZMANN_OVER_Q * kelvin for figures in gain)

    front_mean, front_sigma = mean_sigma(figures["a_pr"] * figures["preamp_gain"] for figures in gain)
    stage_mean, stage_sigma = mean_sigma(figures["differencing_gain"] for figures in gain)
    total_mean, total_sigma = mean_sigma(figures["total_gain"] for figures in gain)

    def spread(bench, name):
        return mean_sigma(figures[name] * 1e-3 for _, figures in samples[bench])

    on_mean, on_sigma = spread("budget_comparators", "offset_on_mv")
    off_mean, off_sigma = spread("budget_comparators", "offset_off_mv")
    amp_mean, amp_sigma = spread("budget_reset", "amp_offset_mv")
    step_mean, step_sigma = spread("budget_reset", "injection_mv")

    # A level above vref after reset widens the ON threshold and narrows the OFF threshold.
    rows = [
        {"source": "front-end gain (A_PR x preamplifier)", "bench": "gain",
         "block": f"{front_mean:.3f} V/V, sigma/mean {100 * front_sigma / front_mean:.2f}%",
         "random": (theta * front_sigma / front_mean,) * 2, "systematic": None},
        {"source": "C1/C2, differencing stage gain", "bench": "gain",
         "block": f"{stage_mean:.3f} V/V, sigma/mean {100 * stage_sigma / stage_mean:.2f}%",
         "random": (theta * stage_sigma / stage_mean,) * 2, "systematic": None},
        {"source": "comparator input offset", "bench": "budget_comparators",
         "block": f"ON {1e3 * on_mean:.2f} +- {1e3 * on_sigma:.2f} mV, OFF {1e3 * off_mean:.2f} +- {1e3 * off_sigma:.2f} mV",
         "random": (on_sigma / swing_mean, off_sigma / swing_mean),
         "systematic": (on_mean / swing_mean, off_mean / swing_mean)},
        {"source": "differencing amplifier offset in reset", "bench": "budget_reset",
         "block": f"{1e3 * amp_mean:.2f} +- {1e3 * amp_sigma:.2f} mV",
         "random": (amp_sigma / swing_mean,) * 2,
         "systematic": (amp_mean / swing_mean, -amp_mean / swing_mean)},
        {"source": "reset charge injection", "bench": "budget_reset",
         "block": f"{1e3 * step_mean:.2f} +- {1e3 * step_sigma:.2f} mV",
         "random": (step_sigma / swing_mean,) * 2,
         "systematic": (step_mean / swing_mean, -step_mean / swing_mean)},
    ]
    totals = {
        "rss": tuple(root_sum_square(row["random"][side] for row in rows) for side in (0, 1)),
        "swing": swing_mean,
        "total_gain": (total_mean, total_sigma),
    }
    return rows, totals


def seed_by_seed(samples, vthr):
    """Thresholds predicted for each seed from its gain and reset samples, against the measured ones.
    Only valid where the three benches ran the same netlist, so that seed N gave each the same draws."""
    kelvin = samples["gain"][0][0]["temp"] + 273.15
    found = {}
    for side, sense in (("on", 1), ("off", -1)):
        predicted, measured = [], []
        for (gain_facts, gain), (reset_facts, reset), (threshold_facts, threshold) in zip(
                samples["gain"], samples["budget_reset"], samples["threshold"]):
            if not gain_facts["seed"] == reset_facts["seed"] == threshold_facts["seed"]:
                raise BudgetError("the gain, reset and threshold samples are not in the same seed order")
            swing = gain["total_gain"] * BOLTZMANN_OVER_Q * kelvin
            level = (reset["amp_offset_mv"] + reset["injection_mv"]) * 1e-3
            predicted.append((vthr + sense * level) / swing)
            measured.append(threshold[f"theta_{side}"])
        predicted_mean, predicted_sigma = mean_sigma(predicted)
        measured_mean, measured_sigma = mean_sigma(measured)
        covariance = sum((a - predicted_mean) * (b - measured_mean) for a, b in zip(predicted, measured))
        covariance /= len(predicted) - 1
        _, residual = mean_sigma(b - a for a, b in zip(predicted, measured))
        found[side] = {"predicted": predicted_mean, "measured": measured_mean, "residual": residual,
                       "correlation": covariance / (predicted_sigma * measured_sigma)}
    return found


def measured_thresholds(samples, values, source):
    """Mean and sigma of theta_on and theta_off over the threshold samples, checked against signoff's own sigma."""
    found = {}
    for side, row in (("on", "threshold_sigma_on"), ("off", "threshold_sigma_off")):
        mean, sigma = mean_sigma(figures[f"theta_{side}"] for _, figures in samples)
        reported = row_value(values, row, source)
        if not math.isclose(sigma, reported, rel_tol=1e-4, abs_tol=1e-9):
            raise BudgetError(f"{source}: {row} is {reported:g}, but the samples' sigma is {sigma:g}")
        found[side] = (mean, sigma)
    return found


# REPORT
def netlist_words(samples):
    extracted = samples[0][0]["extracted"]
    if any(facts["extracted"] != extracted for facts, _ in samples):
        raise BudgetError("samples of one bench ran on different netlists")
    return "extracted " + ", ".join(extracted) if extracted else "schematic"


def seed_words(samples):
    seeds = sorted(facts["seed"] for facts, _ in samples)
    if seeds == list(range(seeds[0], seeds[0] + len(seeds))):
        return f"seeds {seeds[0]} to {seeds[-1]}"
    return "seeds " + ", ".join(str(seed) for seed in seeds)


def seed_lines(samples, rows, totals, vthr):
    netlists = {bench: netlist_words(samples[bench]) for bench in ("threshold", "gain", "budget_reset")}
    lines = ["## Seed by seed", ""]
    if len(set(netlists.values())) != 1:
        return lines + ["The threshold, gain and reset benches ran different netlists, so their draws for one seed",
                        "differ and no threshold is predicted seed by seed.", ""]
    found = seed_by_seed(samples, vthr)
    comparator = next(row for row in rows if row["bench"] == "budget_comparators")["random"]
    lines += [
        "The threshold, gain and reset benches run the same netlist, so one seed gives each the same draws.",
        f"Each seed's threshold is predicted as (VthetaR +- level)/(A_T*UT) from VthetaR = {1e3 * vthr:.0f} mV,",
        "that seed's total gain and its vdiff level after reset (amplifier offset plus injection). The",
        "comparators are left out, since their samples come from another netlist.",
        "",
        "| figure | ON | OFF |",
        "|---|---|---|",
        f"| predicted mean | {found['on']['predicted']:.4f} | {found['off']['predicted']:.4f} |",
        f"| measured mean | {found['on']['measured']:.4f} | {found['off']['measured']:.4f} |",
        f"| correlation over the seeds | {found['on']['correlation']:.3f} | {found['off']['correlation']:.3f} |",
        f"| sigma of measured less predicted | {found['on']['residual']:.4f} | {found['off']['residual']:.4f} |",
        f"| comparator offset sigma, for comparison | {comparator[0]:.4f} | {comparator[1]:.4f} |",
        "",
        "The means differ by errors that none of these sources covers. The likely ones are the gain at the",
        "photocurrents that the threshold bench's ramps pass through with the mean held at 2 nA (the OFF ramp",
        "starts 0.6 e-folds above it) and the comparators' delay on the ramp.",
        "",
    ]
    return lines


def render(samples, rows, totals, measured, noise, command, corner, noise_netlist, vthr, theta=THETA):
    count = len(samples["threshold"])
    lines = [
        "# Threshold error budget",
        "",
        f"Generated by `{command}` from signoff sim runs at {corner} with "
        f"{count} fixed mismatch seeds each, and the noise bench at {corner} and 70 C.",
        "",
        "| bench | netlist | samples |",
        "|---|---|---|",
    ]
    for bench in FIGURES:
        lines.append(f"| {bench} | {netlist_words(samples[bench])} | {len(samples[bench])}, "
                     f"{seed_words(samples[bench])} |")
    lines.append(f"| noise | {noise_netlist} | none, at 70 C |")
    lines += [
        "",
        "A fixed seed gives the same draws only on the same netlist. The gain, reset and threshold benches",
        "run the same channel and core, while the comparators run the extracted comparator leaf, whose",
        "devices are numbered differently, so their draws are other ones of the same statistics.",
        "",
        "## Budget",
        "",
        f"Errors in natural-log contrast. Gain spreads are scaled by theta = {theta:.2f}, and offsets are",
        f"divided by A_T*UT = {1e3 * totals['swing']:.0f} mV per e-fold, the mean over the gain samples",
        f"(A_T = {totals['total_gain'][0]:.1f}). A positive systematic error widens that threshold.",
        "",
        "| source | bench | block figure | sigma ON | sigma OFF | mean ON | mean OFF |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        systematic = ("", "") if row["systematic"] is None else tuple(f"{value:+.4f}" for value in row["systematic"])
        lines.append(f"| {row['source']} | {row['bench']} | {row['block']} | {row['random'][0]:.4f} | "
                     f"{row['random'][1]:.4f} | {systematic[0]} | {systematic[1]} |")
    lines += [
        f"| root sum of squares | | | {totals['rss'][0]:.4f} | {totals['rss'][1]:.4f} | | |",
        f"| measured threshold | threshold | theta_on {measured['on'][0]:.4f}, theta_off {measured['off'][0]:.4f} | "
        f"{measured['on'][1]:.4f} | {measured['off'][1]:.4f} | | |",
        f"| rms noise at 200 pA and 70 C | noise | noise_200p | {noise:.4f} | {noise:.4f} | | |",
        "",
        f"The random parts add up to {totals['rss'][0] / measured['on'][1]:.0%} (ON) and "
        f"{totals['rss'][1] / measured['off'][1]:.0%} (OFF) of the measured sigma.",
        "",
    ]
    lines += seed_lines(samples, rows, totals, vthr)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="threshold error budget from signoff sim runs")
    parser.add_argument("--mismatch", required=True, action="append",
                        help="signoff sim folder with samples of threshold, gain, budget_comparators or "
                        "budget_reset; given more than once, each bench must be in exactly one")
    parser.add_argument("--noise", required=True, help="signoff sim folder of the noise bench at 70 C")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--command", default="make error-budget")
    parser.add_argument("--out", default="runs/error_budget.md")
    args = parser.parse_args(argv)

    try:
        values = {folder: read_values(Path(folder) / "spec" / "values.csv") for folder in args.mismatch}
        noise_values = read_values(Path(args.noise) / "spec" / "values.csv")
        noise = row_value(noise_values, "noise_200p", args.noise)
        noise_facts = run_facts(only_run(Path(args.noise) / "spec" / "noise", f"{args.corner}_temp_70*"))
        noise_netlist = "extracted " + ", ".join(noise_facts["extracted"]) if noise_facts["extracted"] else "schematic"
        homes = {bench: bench_folder(args.mismatch, bench) for bench in FIGURES}
        samples = {bench: read_samples(homes[bench], bench, args.corner, args.samples) for bench in FIGURES}
        rows, totals = budget(samples)
        threshold_home = homes["threshold"]
        measured = measured_thresholds(samples["threshold"], values[threshold_home], threshold_home)
        vthr = deck_parameter(Path(homes["threshold"]) / "spec" / "threshold" / f"{args.corner}_sample_1", "vthr")
        text = render(samples, rows, totals, measured, noise, args.command, args.corner, noise_netlist, vthr)
    except (BudgetError, OSError) as error:
        sys.exit(f"error_budget: {error}")

    Path(args.out).write_text(text)
    print(text)


if __name__ == "__main__":
    main()
