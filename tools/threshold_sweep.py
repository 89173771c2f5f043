#!/usr/bin/env python3
"""Threshold mean and sigma against VthetaR from a mismatch sweep of the threshold bench."""

import argparse
import re
import statistics
import sys
from pathlib import Path

RUN_FOLDER = re.compile(r"^(?P<corner>[a-z]+(?:_[a-z]+)?)_vthr_(?P<vthr>[0-9.]+)(?:_sample_(?P<sample>\d+))?$")
FIGURE = re.compile(r"^\s*(theta_on|theta_off)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
FALLBACK = "Transient op started"


class SweepError(RuntimeError):
    pass


def read_run(log):
    """(theta_on, theta_off, fell_back) of one run; a theta is None where the bench printed none."""
    text = log.read_text(errors="replace")
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise SweepError(f"{log}: {name} is not a number: {value!r}") from error
    return figures.get("theta_on"), figures.get("theta_off"), FALLBACK in text


def collect(bench_folder):
    """{(corner, vthr): [(sample, theta_on, theta_off, fell_back), ...]} over the mismatch samples."""
    if not bench_folder.is_dir():
        raise SweepError(f"no threshold runs in {bench_folder}")
    points = {}
    for run in sorted(bench_folder.iterdir()):
        match = RUN_FOLDER.match(run.name)
        if not run.is_dir() or not match:
            raise SweepError(f"{run}: not a run folder of a VthetaR sweep")
        if match["sample"] is None:
            continue
        log = run / "run.log"
        if not log.is_file():
            raise SweepError(f"{run}: no run.log")
        key = (match["corner"], float(match["vthr"]))
        points.setdefault(key, []).append((int(match["sample"]), *read_run(log)))
    if not points:
        raise SweepError(f"{bench_folder} holds no mismatch samples")
    return points


def summarise(samples):
    """Mean and sigma of each threshold over the samples that gave one, with the misses counted."""
    summary = {"samples": len(samples), "fallback": sum(1 for s in samples if s[3])}
    for index, name in ((1, "on"), (2, "off")):
        values = [s[index] for s in samples if s[index] is not None and not s[3]]
        summary[f"{name}_count"] = len(values)
        summary[f"{name}_mean"] = statistics.fmean(values) if values else None
        summary[f"{name}_sigma"] = statistics.stdev(values) if len(values) > 1 else None
    return summary


def number(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def missing(points, corners, settings, samples):
    """Points of the requested sweep that are absent or hold fewer samples than asked for."""
    gaps = []
    for corner in corners:
        for vthr in settings:
            found = len(points.get((corner, vthr), []))
            if found != samples:
                gaps.append(f"{corner} at {vthr:.2f} V has {found} of {samples} samples")
    return gaps


def report(points, made_by):
    lines = [
        "# Threshold against VthetaR over mismatch samples",
        "",
        f"Made by `{made_by}`: the threshold bench of the channel on the extracted core at each VthetaR, "
        "its mismatch samples at each corner. A sample whose operating point fell back to ngspice's transient "
        "op, or which gave no threshold, is counted and left out of the mean and sigma.",
        "",
        "| corner | VthetaR (V) | ON mean | ON sigma | OFF mean | OFF sigma | samples | fallback | no ON | no OFF |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    misses = []
    for (corner, vthr), samples in sorted(points.items(), key=lambda item: (item[0][0] != "tt", item[0])):
        s = summarise(samples)
        no_on = s["samples"] - s["fallback"] - s["on_count"]
        no_off = s["samples"] - s["fallback"] - s["off_count"]
        lines.append(f"| {corner} | {vthr:.2f} | {number(s['on_mean'], 4)} | {number(s['on_sigma'], 4)} | "
                     f"{number(s['off_mean'], 4)} | {number(s['off_sigma'], 4)} | {s['samples']} | "
                     f"{s['fallback']} | {no_on} | {no_off} |")
        if s["fallback"] or no_on or no_off:
            misses.append(f"{corner} at {vthr:.2f} V")
    lines.append("")
    lines.append("Runs with a fallback or no threshold: " + (", ".join(misses) if misses else "none") + ".")
    return "\n".join(lines) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the --out folder of the signoff sim sweep")
    parser.add_argument("--made-by", required=True, help="the command that made the runs")
    parser.add_argument("--out", type=Path, required=True, help="the record to write")
    parser.add_argument("--corners", required=True, help="the corners asked for, with commas")
    parser.add_argument("--vthr", required=True, help="the VthetaR settings asked for, in volts, with commas")
    parser.add_argument("--samples", type=int, required=True, help="mismatch samples asked for at each point")
    args = parser.parse_args(argv)
    try:
        corners = [c for c in args.corners.split(",") if c]
        settings = [float(v) for v in args.vthr.split(",") if v]
    except ValueError:
        parser.error(f"--vthr takes numbers with commas, not {args.vthr!r}")
    try:
        points = collect(args.runs / "spec" / "threshold")
    except SweepError as error:
        sys.exit(f"threshold_sweep.py: {error}")
    text, misses = report(points, args.made_by)
    gaps = missing(points, corners, settings, args.samples)
    if gaps:
        text += "Points missing from the sweep: " + "; ".join(gaps) + ".\n"
        misses += gaps
    args.out.write_text(text)
    print(text, end="")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
