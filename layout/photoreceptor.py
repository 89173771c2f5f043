#!/usr/bin/env python3
"""Photoreceptor leaf: feedback PMOS, clamp NMOS, segmented diode load, C_o over the devices."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from core import *  # noqa: E402,F403

TOPVIA = (125, 0)
WIDTH_CELL, HEIGHT_CELL = 8.9, 7.9
RAIL = 0.4
GATE_CONTACT = 0.30  # contact centre beyond the Activ edge, so its GatPoly pad overlaps the end cap


def build(folder="build/pcells/photoreceptor", out="build/gds/photoreceptor.gds"):
    devices = Devices(folder)
    feedback = devices.want("pmosHV", w="5u", l="0.5u", ng="2")
    clamp = devices.want("nmosHV", w="3u", l="1u", ng="1")
    load = devices.want("pmosHV", w="0.4u", l="5u", ng="1")
    output_cap = devices.want("cmim", w="6.3u", l="6.3u")
    ntap = devices.want("ntap1", w="1u", l="0.6u")
    ptap = devices.want("ptap1", w="1u", l="0.5u")
    stack_plus = devices.want("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns="1", vn_rows="1")
    stack_minus = devices.want("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns="2", vn_rows="1")
    devices.make()

    cell = gdstk.Cell("photoreceptor")
    quarter = math.pi / 2

    # WELLS AND OXIDE
    rect(cell, THICKOX, 0, 0, WIDTH_CELL, HEIGHT_CELL)
    rect(cell, NWELL, 2.6, 0.38, 8.34, 7.6)

    # RAILS
    rect(cell, METAL[1], 0, 0, WIDTH_CELL, RAIL)
    rect(cell, METAL[1], 0, HEIGHT_CELL - RAIL, WIDTH_CELL, HEIGHT_CELL)

    # CLAMP AND SUBSTRATE TIE
    # Activ x 0.3..1.98, y 1.5..4.5; vss strip on the left, vph strip on the right.
    place(cell, devices[clamp], 0.3, 1.5)
    place(cell, devices[ptap], 0.3, 0.35)
    rect(cell, METAL[1], 0.38, 0.3, 1.22, 0.75)
    rect(cell, METAL[1], 0.37, 0.3, 0.53, 1.6)
    contact(cell, 1.14, 4.5 + GATE_CONTACT, GATPOLY)
    via(cell, 1.83, 3.2, 1, 2)

    # FEEDBACK
    # Turned a quarter: Activ x 3.22..5.72, y 3.77..5.83, strips run along x. The middle strip is pd,
    # the outer ones vph, and both fingers meet in one poly bar at the right end.
    place(cell, devices[feedback], 5.72, 3.77, rotation=quarter)
    rect(cell, GATPOLY, 5.72 + 0.15, 4.11, 5.72 + 0.45, 5.49)
    rect(cell, PSD, 5.6, 3.59, 6.6, 6.01)
    contact(cell, 6.02, 4.36, GATPOLY)
    contact(cell, 6.02, 5.24, GATPOLY)
    via(cell, 5.5, 3.92, 1, 2)
    via(cell, 5.5, 5.68, 1, 2)
    wire(cell, 2, [(5.5, 3.2), (5.5, 5.68)])

    # PHOTODIODE NODE
    # Kept to one Metal1 run from the pin to the feedback drain, with the clamp gate on the way.
    wire(cell, 1, [(0.25, 4.95), (0.25, 4.8), (3.4, 4.8)])
    via(cell, 0.25, 4.95, 1, 2)
    pin(cell, 2, "pd", 0, 4.75, 0.45, 5.25)

    # BIAS GATE
    wire(cell, 1, [(6.02, 4.36), (6.02, 7.0)])
    via(cell, 6.02, 7.0, 1, 2)
    pin(cell, 2, "vg_pr", 5.8, 6.9, 6.24, HEIGHT_CELL)

    # UNUSED BIAS PORT
    # The diode-loaded clamp does not use vb_pr, so the port is a labelled stub of its own.
    pin(cell, 2, "vb_pr", 0.5, 6.9, 0.9, HEIGHT_CELL)

    # LOAD
    # Two 5 um segments turned a quarter, Activ x 6.56..6.96 and 7.32..7.72, y 1.0..6.68. Their gate
    # polys touch between them; the top strips are vdd (segment 1) and vph (segment 2), the bottom
    # strips the middle node.
    place(cell, devices[load], 6.96, 1.0, rotation=quarter)
    place(cell, devices[load], 7.72, 1.0, rotation=quarter)
    rect(cell, METAL[1], 6.63, 1.07, 7.65, 1.23)
    rect(cell, METAL[1], 6.66, 6.5, 6.86, HEIGHT_CELL - RAIL)
    contact(cell, 8.02, 6.1, GATPOLY)
    rect(cell, METAL[1], 7.4, 6.45, 8.1, 6.61)
    wire(cell, 1, [(8.02, 3.2), (8.02, 6.53)])
    via(cell, 8.02, 3.2, 1, 2)

    # WELL TIE
    place(cell, devices[ntap], 3.5, 6.35)
    rect(cell, METAL[1], 3.9, 6.6, 4.1, HEIGHT_CELL - RAIL)

    # VPH BUS AND PIN
    wire(cell, 2, [(1.83, 3.2), (WIDTH_CELL - 0.1, 3.2)])
    pin(cell, 2, "vph", WIDTH_CELL - 0.4, 3.0, WIDTH_CELL, 3.4)

    # OUTPUT CAPACITOR
    # MIM x 0.6..6.9, y 0.2..7.7 with its Metal5 plate; the top plate reaches a stack outside the plate.
    place(cell, devices[output_cap], 0.6, 0.8)
    place(cell, devices[stack_plus], 8.06, 3.2)
    rect(cell, METAL[6], 6.0, 3.2 - 0.82, 8.88, 3.2 + 0.82)
    place(cell, devices[stack_minus], 4.0, 0.55)
    rect(cell, METAL[1], 3.65, 0.2, 4.35, 0.655)
    for level in (2, 3, 4):
        rect(cell, METAL[level], 3.65, 0.4, 4.35, 0.7)
    for level in (3, 4):
        rect(cell, METAL[level], 7.86, 3.0, 8.26, 3.4)

    # SUPPLY PINS
    pin(cell, 1, "vss", 0, 0, WIDTH_CELL, RAIL)
    pin(cell, 1, "vdd", 0, HEIGHT_CELL - RAIL, WIDTH_CELL, HEIGHT_CELL)

    write(cell, out)
    return cell


if __name__ == "__main__":
    build()
