#!/usr/bin/env python3
"""Both thresholds of a pixel whose photocurrent differs from the mean that drives the adaptation cell."""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOW, HIGH = 0.12, 0.32
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}

# POINTS
# With the mean at 2 nA the pixel reaches 20 pA to 20 nA for ratios 1/100 to 10; the two brightest
# ratios take a mean of 200 pA, so the pixel stays within the specified photocurrents.
SWEEPS = {
    "2n": ["20p", "60p", "200p", "670p", "2n", "6n", "20n"],
    "200p": ["6n", "20n"],
}


class SweepError(ValueError):
    pass


def amps(text):
    """A SPICE current such as 670p, in amperes."""
    try:
        if text and text[-1] in UNITS:
            return float(text[:-1]) * UNITS[text[-1]]
        return float(text)
    except ValueError:
        raise SweepError(f"not a current: {text!r}") from None


def read_values(text):
    """Thresholds from what signoff sim prints for each run:
    {(corner, iph, iph_mean): {"threshold_on": value, "threshold_off": value}}; a void run maps to {}."""
    points = {}
    for line in text.splitlines():
        if not line.startswith("threshold "):
            continue
        head, _, figures = line.partition(": ")
        words = head.split()[1:]
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if not words or "iph" not in settings or "iph_mean" not in settings:
            raise SweepError(f"no corner, iph and iph_mean in {head!r}")
        key = (words[0], amps(settings["iph"]), amps(settings["iph_mean"]))
        found = dict(item.split("=", 1) for item in figures.split(", ") if "=" in item)
        values = {}
        for name, row in (("theta_on", "threshold_on"), ("theta_off", "threshold_off")):
            if name in found:
                try:
                    values[row] = float(found[name])
                except ValueError:
                    raise SweepError(f"not a number: {found[name]!r} in {head!r}") from None
        if len(values) == 1:
            raise SweepError(f"only one threshold in {head!r}")
        points[key] = values
    if not points:
        raise SweepError("signoff sim printed no threshold run")
    return points


def in_range(on, off):
    return on is not None and off is not None and LOW <= on <= HIGH and LOW <= off <= HIGH


def span(rows):
    """The widest run of ratios around 1 in which both thresholds lie within range, or None."""
    rows = sorted(rows)
    good = [in_range(on, off) for _, on, off in rows]
    centre = min(range(len(rows)), key=lambda index: abs(rows[index][0] - 1))
    if not good[centre]:
        return None
    low = high = centre
    while low > 0 and good[low - 1]:
        low -= 1
    while high < len(rows) - 1 and good[high + 1]:
        high += 1
    return rows[low][0], rows[high][0]


def table(points, corners):
    lines = ["| corner | mean | pixel | ratio | theta_on | theta_off | both within 0.12 to 0.32 |",
             "|---|---|---|---|---|---|---|"]
    spans = {}
    for corner in corners:
        rows = []
        for mean_text, pixels in SWEEPS.items():
            for pixel_text in pixels:
                found = points.get((corner, amps(pixel_text), amps(mean_text)), {})
                on, off = found.get("threshold_on"), found.get("threshold_off")
                ratio = amps(pixel_text) / amps(mean_text)
                shown = [f"{value:.3f}" if value is not None else "no event (run void)" for value in (on, off)]
                lines.append(f"| {corner} | {mean_text}A | {pixel_text}A | {ratio:.3g} | {shown[0]} | {shown[1]} | "
                             f"{'yes' if in_range(on, off) else 'no'} |")
                rows.append((ratio, on, off))
        spans[corner] = span(rows)
    return lines, spans


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss_hot")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="runs/intrascene.md")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")

    points = {}
    for mean_text, pixels in SWEEPS.items():
        folder = ROOT / f"build/signoff/intrascene_{mean_text}"
        command = ["signoff", "sim", "signoff/davpixel.toml", "threshold", "--corner", args.corners,
                   "--at", "iph=" + ",".join(pixels), "--at", f"iph_mean={mean_text}", "--samples", "0",
                   "-j", str(args.jobs), "--out", str(folder)]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(done.stdout, end="")
        # signoff sim exits 1 when a point gives no value, which the table records as a void point.
        if done.returncode not in (0, 1):
            print(done.stderr, end="", file=sys.stderr)
            sys.exit(f"intrascene: signoff sim failed ({done.returncode}) for the mean {mean_text}A")
        try:
            points.update(read_values(done.stdout))
        except SweepError as error:
            sys.exit(f"intrascene: {error}")

    lines, spans = table(points, corners)
    summary = []
    for corner, found in spans.items():
        if found is None:
            summary.append(f"- {corner}: both thresholds leave 0.12 to 0.32 even at a ratio of 1.")
        else:
            summary.append(f"- {corner}: both thresholds stay within 0.12 to 0.32 from a ratio of {found[0]:.3g} "
                           f"to {found[1]:.3g} of the points run.")
    text = ["# Thresholds against the pixel-to-mean photocurrent ratio", "",
            "The extracted core, with the adaptation cell and the receivers as schematics, made by `make intrascene` "
            "(tools/intrascene.py, signoff sim of the threshold bench).", "",
            *lines, "", *summary, ""]
    Path(ROOT / args.out).write_text("\n".join(text))
    print("\n".join(summary))


if __name__ == "__main__":
    main()
