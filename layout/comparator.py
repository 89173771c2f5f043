#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from core import *

WIDTH_CELL = 6.7
PAIR_X = 0.6               # left edge of xm1
PAIR_GAP = 0.36
LONG_X = 1.0               # left edge of every L = 4 um device

# ROWS
# Both taps sit inside the thick-oxide marker, which must pass them by 0.27 um, and the ntap needs
# 0.62 um of NWell around it there (NW.e1).
Y_PTAP = 0.27
Y_XM7 = 1.02
Y_XM5 = 2.02
Y_PAIR = 3.22
Y_XM3 = 8.52
Y_XM4 = 9.12
Y_XM6 = 10.17
Y_NTAP = 11.22
HEIGHT_CELL = 12.36


def m1_pad(cell, x, y, size=0.32):
    """Metal1 landing large enough for M1.d on its own."""
    rect(cell, METAL[1], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def route(cell, level, points):
    """A Manhattan wire whose segments are drawn in rising order, because core.wire shrinks a
    segment that runs right to left or top to bottom instead of extending it."""
    for start, end in zip(points, points[1:]):
        wire(cell, level, sorted([start, end]))


def gate_contact(cell, x, y, poly_y):
    """Poly contact at (x, y) with a GatPoly bridge to the gate edge at poly_y."""
    contact(cell, x, y, GATPOLY)
    rect(cell, GATPOLY, x - 0.15, min(y, poly_y), x + 0.15, max(y, poly_y))
    m1_pad(cell, x, y)


def main():
    devices = Devices(Path(__file__).resolve().parent.parent / "build/pcells/comparator")
    pair = devices.want("nmosHV", w="4u", l="2u", ng="1")
    mirror = devices.want("pmosHV", w="0.3u", l="4u", ng="1")
    output_p = devices.want("pmosHV", w="0.6u", l="4u", ng="1")
    sink = devices.want("nmosHV", w="0.5u", l="4u", ng="1")
    ptap = devices.want("ptap1", w="4.7u", l="0.3u")
    ntap = devices.want("ntap1", w="4.22u", l="0.52u")
    devices.make()

    cell = gdstk.Cell("comparator")
    xm2_x = PAIR_X + 2.68 + PAIR_GAP
    drain_x = LONG_X + 0.15          # drain strips of the long devices
    source_x = LONG_X + 4.53         # source strips of the long devices
    middle_x = LONG_X + 2.34

    # DEVICES
    place(cell, devices[pair], PAIR_X, Y_PAIR)                   # xm1
    place(cell, devices[pair], xm2_x, Y_PAIR)                    # xm2
    place(cell, devices[mirror], LONG_X, Y_XM3)                  # xm3
    place(cell, devices[mirror], LONG_X, Y_XM4)                  # xm4
    place(cell, devices[output_p], LONG_X, Y_XM6)                # xm6
    place(cell, devices[sink], LONG_X, Y_XM7)                    # xm7
    place(cell, devices[sink], LONG_X, Y_XM5)                    # xm5
    place(cell, devices[ptap], 1.0, Y_PTAP)
    place(cell, devices[ntap], 1.24, Y_NTAP)

    # WELL, IMPLANT AND THICK OXIDE
    rect(cell, NWELL, 0, Y_XM3 - 0.62, WIDTH_CELL, HEIGHT_CELL)
    rect(cell, PSD, LONG_X - 0.18, Y_XM3 - 0.4, LONG_X + 4.86, Y_XM6 + 1.0)
    rect(cell, THICKOX, 0, 0, WIDTH_CELL, HEIGHT_CELL)

    # RAILS
    pin(cell, 1, "vss", 0, 0, WIDTH_CELL, Y_PTAP + 0.35)
    pin(cell, 1, "vdd", 0, Y_NTAP - 0.05, WIDTH_CELL, HEIGHT_CELL)
    wire(cell, 1, [(source_x, Y_PTAP), (source_x, Y_XM5 + 0.5)])
    wire(cell, 1, [(source_x, Y_XM3), (source_x, Y_NTAP)])

    # BIAS SINKS, ONE GATE FOR XM7 AND XM5
    rect(cell, GATPOLY, LONG_X + 0.34, Y_XM7 + 0.68, LONG_X + 4.34, Y_XM5 - 0.18)
    gate_y = Y_XM7 + 0.75
    contact(cell, middle_x, gate_y, GATPOLY)
    m1_pad(cell, middle_x, gate_y)
    via(cell, middle_x, gate_y, 1, 2)
    wire(cell, 2, [(middle_x, gate_y), (WIDTH_CELL - 0.25, gate_y)])
    pin(cell, 2, "vb_cmp", WIDTH_CELL - 0.6, gate_y - 0.15, WIDTH_CELL - 0.15, gate_y + 0.15)

    # TAIL
    tail_y = Y_PAIR - 0.35
    tail_left = PAIR_X + 2.53
    tail_right = xm2_x + 2.53
    wire(cell, 1, [(drain_x, Y_XM5 + 0.25), (drain_x, tail_y), (tail_right, tail_y), (tail_right, Y_PAIR + 0.5)])
    wire(cell, 1, [(tail_left, tail_y), (tail_left, Y_PAIR + 0.5)])

    # INPUT GATES
    gate_y = Y_PAIR + 4.34
    inn_x = PAIR_X + 1.34
    inp_x = xm2_x + 1.34
    for x in (inn_x, inp_x):
        gate_contact(cell, x, gate_y, Y_PAIR + 4.18)
        via(cell, x, gate_y, 1, 2)
    wire(cell, 2, [(0.25, gate_y), (inn_x, gate_y)])
    wire(cell, 2, [(inp_x, gate_y), (WIDTH_CELL - 0.25, gate_y)])
    pin(cell, 2, "inn", 0.15, gate_y - 0.15, 0.6, gate_y + 0.15)
    pin(cell, 2, "inp", WIDTH_CELL - 0.6, gate_y - 0.15, WIDTH_CELL - 0.15, gate_y + 0.15)

    # MIRROR, ONE GATE FOR XM3 AND XM4, DIODE AT XM3
    rect(cell, GATPOLY, LONG_X + 0.34, Y_XM3 + 0.48, LONG_X + 4.34, Y_XM4 - 0.18)
    d1_x = PAIR_X + 0.15
    d1_y = Y_XM3 - 0.34
    gate_x = LONG_X + 0.6
    gate_contact(cell, gate_x, d1_y, Y_XM3 - 0.18)
    wire(cell, 1, [(d1_x, Y_PAIR + 3.5), (d1_x, d1_y), (gate_x, d1_y)])
    wire(cell, 1, [(drain_x, d1_y), (drain_x, Y_XM3 + 0.3)])

    # X TO XM6 GATE
    x_x = xm2_x + 0.15
    x_y = Y_XM4 + 0.82
    gate_contact(cell, x_x, x_y, Y_XM6 - 0.18)
    wire(cell, 1, [(x_x, Y_PAIR + 3.5), (x_x, x_y)])
    wire(cell, 1, [(drain_x, Y_XM4 + 0.15), (x_x, Y_XM4 + 0.15)])

    # OUTPUT
    out_x = 0.3
    route(cell, 1, [(drain_x, Y_XM6 + 0.3), (out_x, Y_XM6 + 0.3), (out_x, Y_XM7 + 0.25), (drain_x, Y_XM7 + 0.25)])
    via(cell, out_x, Y_XM7 + 0.25, 1, 2)
    pin(cell, 2, "out", out_x - 0.15, 0.15, out_x + 0.15, Y_XM7 + 0.395)

    write(cell, Path(__file__).resolve().parent.parent / "build/gds/comparator.gds")


if __name__ == "__main__":
    main()
