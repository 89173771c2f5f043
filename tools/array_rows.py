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


def burst_row():
    """65 positions, the quiet pixel's place left open at mid-span, the others served left to right."""
    out = ladders(BURST_PIXELS)
    slot = 0
    for position in range(1, BURST_PIXELS + 1):
        if position == BURST_QUIET:
            continue
        contrast = 0.5 if position % 2 else -0.5
        out.append(site(f"burst{position}", position, f"vdd vddd vb_pullup", "burst_site",
                        f"slot={slot} contrast={contrast}"))
        slot += 1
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


ROWS = {"row_burst.spice": burst_row, "row_lumped.spice": lumped_row, "row_full.spice": full_row}


def text(make):
    return "\n".join(make()) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "benches"), help="folder for the row files")
    args = parser.parse_args(argv)
    for name, make in ROWS.items():
        path = Path(args.out) / name
        path.write_text(text(make))
        print(f"wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
