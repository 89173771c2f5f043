#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter, LogLocator, NullFormatter  # noqa: E402

LIGHT = ("Bandwidth and latency", ["iph_a", "bandwidth_hz", "latency_us"])
EVENTS = ("Events per cycle", ["frequency_hz", "on_20p", "off_20p", "on_2n", "off_2n", "on_20n", "off_20n"])
NOISE = ("Noise spectrum", ["frequency_hz", "density_per_rthz"])
THRESHOLDS = ("Threshold samples", ["seed", "theta_on", "theta_off"])
SIZE = (4, 3)  # inches
DPI = 100
PHOTOCURRENTS = [("20p", "20 pA"), ("2n", "2 nA"), ("20n", "20 nA")]


class TableError(ValueError):
    pass


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_section(text, title, columns, source="table"):
    """Rows of the first table under '## title', as dicts of floats, with exactly these columns."""
    lines = text.splitlines()
    heading = f"## {title}"
    starts = [index for index, line in enumerate(lines) if line.strip() == heading]
    if not starts:
        raise TableError(f"{source}: no section {heading!r}")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("## "):
            break
        body.append(line)

    table = [line for line in body if line.strip().startswith("|")]
    if len(table) < 3:
        raise TableError(f"{source}: section {heading!r} has no table with rows")
    if cells(table[0]) != columns:
        raise TableError(f"{source}: section {heading!r} has columns {cells(table[0])}, not {columns}")
    if not all(set(cell) <= set("-: ") and cell for cell in cells(table[1])):
        raise TableError(f"{source}: section {heading!r} has no separator line under its header")

    rows = []
    for line in table[2:]:
        found = cells(line)
        if len(found) != len(columns):
            raise TableError(f"{source}: {len(found)} cells in {line.strip()!r}, not {len(columns)}")
        row = {}
        for column, cell in zip(columns, found):
            try:
                row[column] = float(cell)
            except ValueError:
                raise TableError(f"{source}: {column} is not a number in {line.strip()!r}") from None
            if not math.isfinite(row[column]):
                raise TableError(f"{source}: {column} is not finite in {line.strip()!r}")
        rows.append(row)
    return rows


def read_file(path, sections):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    text = path.read_text()
    return [read_section(text, title, columns, str(path)) for title, columns in sections]


# PLOTS
def figure():
    return plt.subplots(figsize=SIZE, dpi=DPI, layout="constrained")


def save(fig, path):
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def plot_light(transistors, model, path):
    fig, bandwidth_axis = figure()
    latency_axis = bandwidth_axis.twinx()
    iph = [row["iph_a"] for row in transistors]
    bandwidth_axis.loglog(iph, [row["bandwidth_hz"] for row in transistors], "o-", color="C0", label="bandwidth")
    latency_axis.loglog(iph, [row["latency_us"] for row in transistors], "s-", color="C1", label="latency")
    if model:
        iph = [row["iph_a"] for row in model]
        bandwidth_axis.loglog(iph, [row["bandwidth_hz"] for row in model], "--", color="C0", label="bandwidth, model")
        latency_axis.loglog(iph, [row["latency_us"] for row in model], "--", color="C1", label="latency, model")
    bandwidth_axis.set_xlabel("photocurrent (A)")
    bandwidth_axis.set_ylabel("bandwidth (Hz)", color="C0")
    latency_axis.set_ylabel("latency (us)", color="C1")
    latency_axis.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    latency_axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    latency_axis.yaxis.set_minor_formatter(NullFormatter())
    handles = bandwidth_axis.get_legend_handles_labels()[0] + latency_axis.get_legend_handles_labels()[0]
    bandwidth_axis.legend(handles=handles, fontsize=6, loc="upper center")
    bandwidth_axis.tick_params(labelsize=7)
    latency_axis.tick_params(labelsize=7)
    save(fig, path)


def plot_events(rows, path):
    fig, axis = figure()
    frequency = [row["frequency_hz"] for row in rows]
    for color, (key, label) in enumerate(PHOTOCURRENTS):
        axis.semilogx(frequency, [row[f"on_{key}"] for row in rows], "-", color=f"C{color}", label=f"ON, {label}")
        axis.semilogx(frequency, [row[f"off_{key}"] for row in rows], "--", color=f"C{color}", label=f"OFF, {label}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("events per cycle")
    axis.legend(fontsize=6, ncol=2)
    axis.tick_params(labelsize=7)
    save(fig, path)


def plot_noise(rows, path):
    fig, axis = figure()
    axis.loglog([row["frequency_hz"] for row in rows], [row["density_per_rthz"] for row in rows], "o-", markersize=3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise (log intensity / rtHz)")
    axis.set_title("input-referred at 200 pA, 70 C", fontsize=8)
    axis.tick_params(labelsize=7)
    save(fig, path)


def plot_thresholds(rows, path):
    fig, axis = figure()
    values = [row["theta_on"] for row in rows] + [row["theta_off"] for row in rows]
    low, high = min(values), max(values)
    step = (high - low) / 12 or 0.001
    bins = [low + step * index for index in range(13)]
    axis.hist([row["theta_on"] for row in rows], bins=bins, alpha=0.6, label="ON")
    axis.hist([row["theta_off"] for row in rows], bins=bins, alpha=0.6, label="OFF")
    axis.set_xlabel("threshold (log contrast)")
    axis.set_ylabel(f"samples of {len(rows)}")
    axis.legend(fontsize=7)
    axis.tick_params(labelsize=7)
    save(fig, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from runs/curves.md and runs/model.md")
    parser.add_argument("--curves", default="runs/curves.md")
    parser.add_argument("--model", default="runs/model.md")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    out = Path(args.out)

    try:
        light, noise, thresholds = read_file(args.curves, [LIGHT, NOISE, THRESHOLDS])
        model_light, events = read_file(args.model, [LIGHT, EVENTS])
        out.mkdir(parents=True, exist_ok=True)
        plot_light(light, model_light, out / "bandwidth_latency.png")
        plot_events(events, out / "events_per_cycle.png")
        plot_noise(noise, out / "noise_spectrum.png")
        plot_thresholds(thresholds, out / "threshold_histogram.png")
    except (TableError, OSError) as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
