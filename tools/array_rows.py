#!/usr/bin/env python3
"""Write the resistor ladders and pixel sites of the array-row benches into benches/row_*.spice."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The pixel's shared pins in its port order; each is a strap of the row with its own r_NAME.
LINES = ["vg_pr", "vb_pr", "vadc1", "vadc2", "vb_sf", "vref", "von", "voff", "vb_diff", "vb_cmp", "vb_refr",
         "vdd", "vss"]

BURST_PIXELS, BURST_QUIET = 65, 33
BURST_SIMULATED = {"on": 35, "off": 34}
SPAN_PIXELS, SPAN_QUIET, SPAN_NEIGHBOUR = 64, 32, 33


def ladders(positions, prefix=""):
    """Each line as one resistor a pitch through nodes NAME_1..NAME_N at the pixels' middles.

    Both edges of the row join the line's periphery node NAME, half a pitch from the outer pixels.
    """
    out = []
    for line in LINES:
        edge = prefix + line
        nodes = [edge] + [f"{prefix}{line}_{position}" for position in range(1, positions + 1)] + [edge]
        for index, (west, east) in enumerate(zip(nodes, nodes[1:])):
            value = f"{{r_{line}/2}}" if index in (0, positions) else f"{{r_{line}}}"
            out.append(f"r{prefix}{line}_{index} {west} {east} {value}")
    return out


def site(name, position, ports, subckt, params="", prefix=""):
    """One pixel site on the row's nodes at position, then its own ports."""
    taps = " ".join(f"{prefix}{line}_{position}" for line in LINES)
    return f"x{name} {taps}\n+ {ports} {subckt}" + (f" {params}" if params else "")


def burst_group(position):
    """ON requests at the odd positions, OFF requests at the even ones."""
    return "on" if position % 2 else "off"


def burst_turns():
    """Each copied place with its group and its turn after the group's simulated pixel, left to right."""
    turns = {}
    for group, simulated in BURST_SIMULATED.items():
        places = [position for position in range(1, BURST_PIXELS + 1)
                  if position not in (BURST_QUIET, simulated) and burst_group(position) == group]
        turns.update({position: (group, turn) for turn, position in enumerate(places, start=1)})
    return turns


def burst_row():
    """65 positions: the quiet pixel's place open at mid-span, one served and one twin pixel of each group
    at the group's simulated place, and a copy at each of the group's other 31 places.

    The twin is never served and its pin currents are returned to its taps, so it does not load the
    row. A copy draws the twin's current at once, which keeps the row's loading, light step and
    pending current simultaneous, plus the served pixel's difference from the twin delayed by the copy's
    turn in receiver cycles, which serves the copies one a cycle. The difference is sensed as a voltage
    (1 V per A, rail_gain on vdd and vss), smoothed by two 150 ns poles and passed through a matched
    lossless line of the delay.

    ngspice's lossless line sets a breakpoint one delay after every point where its input's slope turns
    by more than 1 V/s, and each breakpoint restarts the time step, so the nanosecond spikes of the ack
    edges stalled the run. The two poles and rail_gain keep the slopes of those spikes well under
    1 V/s. A smaller gain on the bias lines would do the same, but their .op then stalled in gmin
    stepping.
    """
    out = [".param rail_gain=0.01"] + ladders(BURST_PIXELS)
    for group, position in BURST_SIMULATED.items():
        for line in LINES:
            tap, name = f"{line}_{position}", f"{group}_{line}"
            gain = "{rail_gain}" if line in ("vdd", "vss") else "1"
            out.append(f"vsense_{name} {tap} burst_{name} 0")
            out.append(f"vtwin_{name} {tap} twin_{name} 0")
            out.append(f"ftwin_{name} {tap} 0 vtwin_{name} -1")
            out.append(f"hsense_{name} echo_{name} served_{name} vsense_{name} {gain}")
            out.append(f"htwin_{name} served_{name} 0 vtwin_{name} " + ("{-rail_gain}" if gain != "1" else "-1"))
            out.append(f"rfirst_{name} echo_{name} first_{name} 1k")
            out.append(f"cfirst_{name} first_{name} 0 150p")
            out.append(f"rsecond_{name} first_{name} second_{name} 1k")
            out.append(f"csecond_{name} second_{name} 0 150p")
            out.append(f"edrive_{name} drive_{name} 0 second_{name} 0 1")
    for line in LINES:
        draw = "{1/rail_gain}" if line in ("vdd", "vss") else "1"
        for position, (group, turn) in sorted(burst_turns().items()):
            delayed = f"delayed_{line}_{position}"
            out.append(f"fcopy_{line}_{position} {line}_{position} 0 vtwin_{group}_{line} 1")
            out.append(f"tcopy_{line}_{position} drive_{group}_{line} 0 {delayed} 0 z0=1k td={{{turn}*cycle}}")
            out.append(f"rcopy_{line}_{position} {delayed} 0 1k")
            out.append(f"gcopy_{line}_{position} {line}_{position} 0 {delayed} 0 {draw}")
    return out


def lumped_row():
    """64 positions: the quiet pixel's place open, one simulated neighbour, 62 copies of its pin currents."""
    out = ladders(SPAN_PIXELS)
    for line in LINES:
        out.append(f"vsense_{line} {line}_{SPAN_NEIGHBOUR} neighbour_{line} 0")
    for line in LINES:
        for position in range(1, SPAN_PIXELS + 1):
            if position not in (SPAN_QUIET, SPAN_NEIGHBOUR):
                out.append(f"fcopy_{line}_{position} {line}_{position} 0 vsense_{line} 1")
    return out


def full_row():
    """The same 64 positions with 63 neighbour pixels of their own, on nodes named full_*."""
    out = ladders(SPAN_PIXELS, prefix="full_")
    for position in range(1, SPAN_PIXELS + 1):
        if position != SPAN_QUIET:
            out.append(site(f"full_neighbour{position}", position, "full_p_vdd vddd full_vb_pullup light",
                            "held_site", prefix="full_"))
    return out


ROWS = {"row_burst_lumped.spice": burst_row, "row_lumped.spice": lumped_row, "row_full.spice": full_row}


def text(make):
    return "* Generated by tools/array_rows.py; edit the script, not this file.\n" + "\n".join(make()) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "benches"), help="folder for the row files")
    args = parser.parse_args(argv)
    if not Path(args.out).is_dir():
        parser.error(f"no folder {args.out}")
    for name, make in ROWS.items():
        path = Path(args.out) / name
        path.write_text(text(make))
        print(f"wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
