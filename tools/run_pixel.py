#!/usr/bin/env python3
"""Run the ramps bench at one corner, list the pixel's requests and plot vph, vdiff and the request lines."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

WAVE_NAMES = ["logi", "vph", "vdiff", "req_on_n", "req_off_n", "ack"]
ROOT = Path(__file__).resolve().parent.parent


class WaveError(ValueError):
    pass


def read_waves(text, names=WAVE_NAMES):
    """ngspice wrdata: one (time, value) pair of columns for each vector."""
    if not text.strip():
        raise WaveError("empty waveform")
    try:
        data = np.loadtxt(text.splitlines(), ndmin=2)
    except ValueError as error:
        raise WaveError(f"unreadable waveform: {error}") from None
    if data.shape[1] != 2 * len(names):
        raise WaveError(f"waveform has {data.shape[1]} columns, expected {2 * len(names)}")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    if np.any(np.diff(waves["time"]) < 0):
        raise WaveError("waveform time is not monotonic")
    return waves


def crossings(time, value, level, falling=True):
    """Times at which value crosses level in the given direction, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise WaveError("a crossing needs two equal-length vectors of at least two points")
    above = value > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def events(waves, vdd):
    """Requests as (time, kind, log-intensity at that time), in time order."""
    found = []
    for kind, line in (("ON", "req_on_n"), ("OFF", "req_off_n")):
        for moment in crossings(waves["time"], waves[line], vdd / 2, falling=True):
            found.append((moment, kind, float(np.interp(moment, waves["time"], waves["logi"]))))
    return sorted(found)


def photocurrent(point):
    """The photocurrent in a run folder's name such as tt_iph_2n, for ordering the plots."""
    match = re.search(r"iph_([0-9.]+)([pnu])", point)
    if not match:
        raise WaveError(f"no photocurrent in the run name {point!r}")
    return float(match.group(1)) * {"p": 1e-12, "n": 1e-9, "u": 1e-6}[match.group(2)]


def plot(runs, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, len(runs), figsize=(4.2 * len(runs), 6.5), sharex=True, squeeze=False)
    for column, (label, waves) in enumerate(runs):
        milliseconds = waves["time"] * 1e3
        axes[0][column].plot(milliseconds, (waves["vph"] - waves["vph"][0]) * 1e3)
        axes[0][column].set(title=label, ylabel="vph change (mV)")
        axes[1][column].plot(milliseconds, waves["vdiff"])
        axes[1][column].set(ylabel="vdiff (V)")
        axes[2][column].plot(milliseconds, waves["req_on_n"], label="req_on_n")
        axes[2][column].plot(milliseconds, waves["req_off_n"], label="req_off_n")
        axes[2][column].set(xlabel="time (ms)", ylabel="request (V)")
    axes[2][0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=70)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", default="build/ramps.png", help="PNG of vph, vdiff and the requests")
    parser.add_argument("--config", default="signoff/davpixel.toml")
    args = parser.parse_args(argv)

    out = ROOT / "build/signoff/ramps_run"
    command = ["signoff", "sim", args.config, "ramps", "--corner", args.corner, "--out", str(out), "-j", "3"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode != 0:
        print(done.stderr, end="", file=sys.stderr)
        sys.exit(f"run_pixel: signoff sim failed ({done.returncode})")

    files = sorted((out / "spec" / "ramps").glob("*/ramps_wave.txt"), key=lambda path: photocurrent(path.parent.name))
    if not files:
        sys.exit(f"run_pixel: no waveform was written under {out}")
    runs = []
    for wave_file in files:
        point = wave_file.parent.name
        deck = (wave_file.parent / "run.sp").read_text()
        vdd = float(re.findall(r"(?m)^\.param vdd=(\S+)", deck)[-1])
        waves = read_waves(wave_file.read_text())
        print(f"{point}:")
        for moment, kind, contrast in events(waves, vdd):
            print(f"  {kind:3s} request at {moment * 1e3:7.3f} ms, log intensity {contrast:+.3f}")
        runs.append((point, waves))
    plot(runs, ROOT / args.plot)
    print(f"plot written to {args.plot}")


if __name__ == "__main__":
    main()
