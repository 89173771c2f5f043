#!/usr/bin/env python3
"""Preamp operating point at every corner, with vadc1 and vadc2 found by a search on sources."""

import argparse
import re
import sys
import tempfile
from pathlib import Path

from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/preamp_op.sp"
CELLS = ["photoreceptor", "preamp"]
PARAM_LINE = re.compile(r"^\.param\s+iph=\S+\s+vadc1=\S+\s+vadc2=\S+\s*$", re.MULTILINE)
FIGURE = re.compile(r"^\s*([a-z][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)

# BUDGETS
BRANCHES = [("sf1_na", "follower 1", 100.0), ("stage1_na", "stage 1", 280.0),
            ("sf2_na", "follower 2", 100.0), ("stage2_na", "stage 2", 280.0)]
CURRENT_TOLERANCE = 0.10
DEVICES = ["follower1", "sink1_a", "mirror", "driver1", "load1_a", "follower2", "source2", "driver2_a", "load2_a"]
MARGIN_MV = 100.0
MARGIN_CORNER = "ss_cold"
GAIN_MIN = 7.0


class SearchError(RuntimeError):
    pass


def parse_current(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([pnu]?)", text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a current: {text!r} (for example 2n or 200p)")
    value = float(match.group(1)) * {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12}[match.group(2)]
    if not 1e-12 <= value <= 1e-7:
        raise argparse.ArgumentTypeError(f"{text} is outside 1 pA to 100 nA")
    return value


def engineering(value):
    for scale, prefix in ((1e-9, "n"), (1e-12, "p")):
        if value >= scale:
            return f"{value / scale:g} {prefix}"
    return f"{value:g} "


def deck_text(template, corner, iph, vadc1, vadc2):
    """The bench deck with the kit, the cells and absolute include paths for one run."""
    lines = template.splitlines()
    body = "\n".join(lines[1:])
    if not PARAM_LINE.search(body):
        raise SystemExit(f"{DECK}: no '.param iph=... vadc1=... vadc2=...' line to drive")
    body = PARAM_LINE.sub(f".param iph={iph:.6g} vadc1={vadc1:.6f} vadc2={vadc2:.6f}", body)
    body = re.sub(r"^\.include\s+(\S+)", lambda m: f".include {ROOT / m.group(1)}", body, flags=re.MULTILINE)
    head = [lines[0], *kit.model_lines(corner), f".param vdd={kit.CORNERS[corner]['vdd']}",
            *[f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS],
            ".options method=gear reltol=1e-4"]
    return "\n".join(head) + "\n" + body + "\n"


def simulate(template, folder, corner, iph, vadc1, vadc2):
    log = kit.run_deck(deck_text(template, corner, iph, vadc1, vadc2), folder, "preamp_op")
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    if "g_pre" not in figures:
        raise kit.KitError(f"the preamp_op deck printed no g_pre at {corner}")
    return figures


def solve(error, low, high):
    """Root of a monotonic error in millivolts between two source voltages."""
    at_low, at_high = error(low), error(high)
    if at_low * at_high > 0:
        raise SearchError(f"no crossing between {low:.2f} V ({at_low:+.0f} mV) and {high:.2f} V ({at_high:+.0f} mV)")
    return brentq(error, low, high, xtol=2e-5)


def corner_point(template, folder, corner, iph):
    vdd = kit.CORNERS[corner]["vdd"]
    guess2 = 0.9
    vadc1 = solve(lambda v: simulate(template, folder, corner, iph, v, guess2)["vo1_error_mv"], 0.5, vdd)
    vadc2 = solve(lambda v: simulate(template, folder, corner, iph, vadc1, v)["vo_error_mv"], 0.1, vdd - 0.5)
    result = simulate(template, folder, corner, iph, vadc1, vadc2)
    result["g_darker"] = simulate(template, folder, corner, iph / 3, vadc1, vadc2)["g_pre"]
    result["g_brighter"] = simulate(template, folder, corner, iph * 3, vadc1, vadc2)["g_pre"]
    return result


def table(results, corners):
    """Rows of quantities against corners, with a '*' after a value that breaks its constraint."""
    rows = []
    broken = []
    width = 10

    def add(label, limit, key, fmt, bad):
        cells = []
        for corner in corners:
            figures = results.get(corner)
            if not isinstance(figures, dict) or key not in figures:
                cells.append("-".rjust(width))
                continue
            value = figures[key]
            mark = " "
            if bad(corner, value):
                mark = "*"
                broken.append(f"{label} at {corner}")
            cells.append((fmt.format(value) + mark).rjust(width))
        rows.append(f"{label:<26}{limit:<16}" + "".join(cells))

    rows.append(f"{'quantity':<26}{'constraint':<16}" + "".join(c.rjust(width) for c in corners))
    add("vadc1 (V)", "", "vadc1_v", "{:.3f}", lambda c, v: False)
    add("vadc2 (V)", "", "vadc2_v", "{:.3f}", lambda c, v: False)
    for key, label, budget in BRANCHES:
        add(f"{label} current (nA)", f"{budget:.0f} +/-{CURRENT_TOLERANCE:.0%}", key, "{:.1f}",
            lambda c, v, b=budget: abs(v / b - 1) > CURRENT_TOLERANCE)
    for device in DEVICES:
        add(f"margin {device} (mV)", f">= {MARGIN_MV:.0f} {MARGIN_CORNER}", f"margin_mv_{device}", "{:.0f}",
            lambda c, v: c == MARGIN_CORNER and v < MARGIN_MV)
    add("G_pre at the mean", f">= {GAIN_MIN}", "g_pre", "{:.2f}", lambda c, v: v < GAIN_MIN)
    add("G_pre, pixel at mean / 3", "", "g_darker", "{:.2f}", lambda c, v: False)
    add("G_pre, pixel at mean x 3", "", "g_brighter", "{:.2f}", lambda c, v: False)
    add("vo1 - vref1 (mV)", "", "vo1_error_mv", "{:.2f}", lambda c, v: False)
    add("vo - vref2 (mV)", "", "vo_error_mv", "{:.2f}", lambda c, v: False)
    return rows, broken


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_hot",
                        help="comma-separated corners among " + ", ".join(kit.CORNERS))
    parser.add_argument("--mean", type=parse_current, default=2e-9, help="mean photocurrent, for example 2n")
    parser.add_argument("--work", type=Path, help="folder for the runs (default: a temporary one)")
    args = parser.parse_args(argv)
    corners = [c.strip() for c in args.corners.split(",") if c.strip()]
    unknown = [c for c in corners if c not in kit.CORNERS]
    if unknown or not corners:
        parser.error(f"unknown corners {unknown}; use some of {', '.join(kit.CORNERS)}")
    if not DECK.is_file():
        raise SystemExit(f"missing deck {DECK}")
    template = DECK.read_text()

    results, failed, notes = {}, False, []
    with tempfile.TemporaryDirectory(prefix="preamp_op_") as scratch:
        work = args.work or Path(scratch)
        for corner in corners:
            print(f"searching vadc1 and vadc2 at {corner}", file=sys.stderr, flush=True)
            try:
                results[corner] = corner_point(template, work / corner, corner, args.mean)
            except kit.KitError as error:
                failed = True
                notes.append(f"{corner}: simulation failed: {error}")
            except SearchError as error:
                notes.append(f"{corner}: no operating point: {error}")

    print(f"Preamp operating point, pixel and mean at {engineering(args.mean)}A, vadc1 and vadc2 from sources")
    rows, broken = table(results, corners)
    print("\n".join(rows))
    print("broken: " + ", ".join(broken) if broken else "every constraint is met")
    for note in notes:
        print(note)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
