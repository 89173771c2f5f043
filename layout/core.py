#!/usr/bin/env python3
"""Pixel core layout: kit PCell devices placed in rows and wired by hand with gdstk."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# LAYERS
ACTIV, GATPOLY, CONT, NSD, PSD, NWELL, THICKOX = (1, 0), (5, 0), (6, 0), (7, 0), (14, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
MIM, VMIM = (36, 0), (129, 0)
TOPVIA1, TOPVIA2, TOPMETAL2, NBULAY = (125, 0), (133, 0), (134, 0), (32, 0)

# RULES
WIDTH = {1: 0.16, 2: 0.20, 3: 0.20, 4: 0.20, 5: 0.20}
VIA_SIZE, VIA_ENCLOSURE = 0.19, 0.05
CONT_SIZE = 0.16


class LayoutError(RuntimeError):
    pass


# DEVICES FROM THE KIT
class Devices:
    """Kit PCells, each made once in KLayout and read back as a gdstk cell."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.wanted = {}
        self.cells = {}

    def want(self, pcell, **params):
        name = pcell + "_" + "_".join(f"{key}{value}" for key, value in sorted(params.items()))
        name = name.replace(".", "p")
        self.wanted[name] = (pcell, params)
        return name

    def make(self):
        """Make the devices wanted since the last call."""
        missing = {name: spec for name, spec in self.wanted.items() if name not in self.cells}
        if not missing:
            return
        self.folder.mkdir(parents=True, exist_ok=True)
        request = self.folder / "request.txt"
        request.write_text("".join(f"{name} {pcell} " + " ".join(f"{k}={v}" for k, v in params.items()) + "\n"
                                   for name, (pcell, params) in missing.items()))
        kit = os.environ.get("PDK_ROOT")
        if not kit or not Path(kit, "ihp-sg13g2/libs.tech/klayout").is_dir():
            raise LayoutError("PDK_ROOT does not hold ihp-sg13g2")
        env = dict(os.environ, KLAYOUT_PATH=f"{kit}/ihp-sg13g2/libs.tech/klayout")
        try:
            done = subprocess.run(["klayout", "-zz", "-t", "-r", str(ROOT / "layout/pcells.py"),
                                   "-rd", f"request={request}"], env=env, capture_output=True, text=True, timeout=600)
        except FileNotFoundError:
            raise LayoutError("klayout is not installed") from None
        if done.returncode != 0:
            raise LayoutError(f"KLayout failed on the PCells: {done.stderr.strip()[-500:]}")
        for name in missing:
            path = self.folder / f"{name}.gds"
            if not path.is_file():
                raise LayoutError(f"KLayout wrote no {path}")
            self.cells[name] = gdstk.read_gds(str(path)).top_level()[0]

    def __getitem__(self, name):
        return self.cells[name]


# DRAWING
def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def wire(cell, level, points, width=None):
    """A Manhattan wire on one metal level through the given points."""
    width = width or WIDTH[level]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise LayoutError(f"wire on metal {level} from {(x0, y0)} to {(x1, y1)} is not Manhattan")
        (x0, x1), (y0, y1) = sorted((x0, x1)), sorted((y0, y1))
        half = width / 2
        rect(cell, METAL[level], x0 - half, y0 - half, x1 + half, y1 + half)


def via(cell, x, y, bottom, top):
    """Single vias from metal bottom up to metal top, centred on (x, y), with landing pads."""
    half = VIA_SIZE / 2
    pad = half + VIA_ENCLOSURE
    for level in range(bottom, top):
        rect(cell, VIA[level], x - half, y - half, x + half, y + half)
    for level in range(bottom, top + 1):
        rect(cell, METAL[level], x - pad, y - pad, x + pad, y + pad)


def contact(cell, x, y, base):
    """One contact from Activ or GatPoly (base) to Metal1, centred on (x, y)."""
    half = CONT_SIZE / 2
    rect(cell, CONT, x - half, y - half, x + half, y + half)
    rect(cell, base, x - half - 0.07, y - half - 0.07, x + half + 0.07, y + half + 0.07)
    rect(cell, METAL[1], x - half, y - half - 0.05, x + half, y + half + 0.05)


def pin(cell, level, name, x0, y0, x1, y1):
    """A port: metal, its pin shape and its label."""
    rect(cell, METAL[level], x0, y0, x1, y1)
    rect(cell, PIN[level], x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=PIN[level][0], texttype=PIN[level][1]))
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=TEXT[level][0], texttype=TEXT[level][1]))


def place(cell, device, x, y, rotation=0, mirror=False):
    cell.add(gdstk.Reference(device, (x, y), rotation=rotation, x_reflection=mirror))


def m1_pad(cell, x, y, size=0.32):
    """Metal1 landing large enough for M1.d on its own."""
    rect(cell, METAL[1], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def write(cell, path):
    """Write one cell and every cell under it."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


# LEAVES
def photoreceptor(devices):
    cell_width, cell_height = 8.9, 7.9
    rail = 0.4
    gate_offset = 0.30  # contact centre beyond the Activ edge, so its GatPoly pad overlaps the end cap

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
    rect(cell, THICKOX, 0, 0, cell_width, cell_height)
    rect(cell, NWELL, 2.6, 0.38, 8.34, 7.6)

    # RAILS
    rect(cell, METAL[1], 0, 0, cell_width, rail)
    rect(cell, METAL[1], 0, cell_height - rail, cell_width, cell_height)

    # CLAMP AND SUBSTRATE TIE
    # Activ x 0.3..1.98, y 1.5..4.5; vss strip on the left, vph strip on the right.
    place(cell, devices[clamp], 0.3, 1.5)
    place(cell, devices[ptap], 0.3, 0.35)
    rect(cell, METAL[1], 0.38, 0.3, 1.22, 0.75)
    rect(cell, METAL[1], 0.37, 0.3, 0.53, 1.6)
    contact(cell, 1.14, 4.5 + gate_offset, GATPOLY)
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
    pin(cell, 2, "vg_pr", 5.8, 6.9, 6.24, cell_height)

    # UNUSED BIAS PORT
    # The diode-loaded clamp does not use vb_pr, so the port is a labelled stub of its own.
    pin(cell, 2, "vb_pr", 0.5, 6.9, 0.9, cell_height)

    # LOAD
    # Two 5 um segments turned a quarter, Activ x 6.56..6.96 and 7.32..7.72, y 1.0..6.68. Their gate
    # polys touch between them; the top strips are vdd (segment 1) and vph (segment 2), the bottom
    # strips the middle node.
    place(cell, devices[load], 6.96, 1.0, rotation=quarter)
    place(cell, devices[load], 7.72, 1.0, rotation=quarter)
    rect(cell, METAL[1], 6.63, 1.07, 7.65, 1.23)
    rect(cell, METAL[1], 6.66, 6.5, 6.86, cell_height - rail)
    contact(cell, 8.02, 6.1, GATPOLY)
    rect(cell, METAL[1], 7.4, 6.45, 8.1, 6.61)
    wire(cell, 1, [(8.02, 3.2), (8.02, 6.53)])
    via(cell, 8.02, 3.2, 1, 2)

    # WELL TIE
    place(cell, devices[ntap], 3.5, 6.35)
    rect(cell, METAL[1], 3.9, 6.6, 4.1, cell_height - rail)

    # VPH BUS AND PIN
    wire(cell, 2, [(1.83, 3.2), (cell_width - 0.1, 3.2)])
    pin(cell, 2, "vph", cell_width - 0.4, 3.0, cell_width, 3.4)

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
    pin(cell, 1, "vss", 0, 0, cell_width, rail)
    pin(cell, 1, "vdd", 0, cell_height - rail, cell_width, cell_height)
    return cell


def preamp(devices):
    cell_width, cell_height = 14.1, 18.0
    rail = 0.4
    segment_gap = 0.36  # between stacked segments, so their gate polys just meet
    gate_offset = 0.30  # contact centre beyond the Activ edge, so its GatPoly pad overlaps the end cap
    strip_offset = 0.15  # source and drain strip centre inside the Activ end

    class Stack:
        """Series segments of one PCell, stacked across the channel with one merged gate.

        Unturned segments lie one above the other (strips at the left and right ends); turned ones lie
        side by side (strips at the bottom and top ends). In a chain, neighbours are joined at alternate
        ends, and `first` and `last` are the free strip centres of the two end segments. Without a chain
        the stack is two devices that only share their gate.
        """

        def __init__(self, cell, device, x, y, count, width, length, turned=False, chain=True):
            self.boxes = []
            pitch = width + segment_gap
            for index in range(count):
                if turned:
                    x0, y0 = x + index * pitch, y
                    place(cell, device, x0 + width, y0, rotation=math.pi / 2)
                    self.boxes.append((x0, y0, x0 + width, y0 + length + 0.68))
                else:
                    x0, y0 = x, y + index * pitch
                    place(cell, device, x0, y0)
                    self.boxes.append((x0, y0, x0 + length + 0.68, y0 + width))
            ends = []
            for index, (x0, y0, x1, y1) in enumerate(self.boxes):
                if turned:
                    ends.append([((x0 + x1) / 2, y0 + strip_offset), ((x0 + x1) / 2, y1 - strip_offset)])
                else:
                    ends.append([(x0 + strip_offset, (y0 + y1) / 2), (x1 - strip_offset, (y0 + y1) / 2)])
            for index in range(count - 1 if chain else 0):
                side = 1 - index % 2
                (xa, ya), (xb, yb) = ends[index][side], ends[index + 1][side]
                if turned:
                    rect(cell, METAL[1], xa, ya - 0.08, xb, yb + 0.08)
                else:
                    rect(cell, METAL[1], xa - 0.08, ya, xb + 0.08, yb)
            self.first = ends[0][0]
            self.last = ends[-1][count % 2]
            self.x0 = min(box[0] for box in self.boxes)
            self.y0 = min(box[1] for box in self.boxes)
            self.x1 = max(box[2] for box in self.boxes)
            self.y1 = max(box[3] for box in self.boxes)

    def strips(x0, y0, x1, y1):
        """Left and right strip centres of an unturned single device."""
        return (x0 + strip_offset, (y0 + y1) / 2), (x1 - strip_offset, (y0 + y1) / 2)

    follower1 = devices.want("nmosHV", w="4u", l="2u", ng="1")
    sink1 = devices.want("nmosHV", w="2u", l="4u", ng="1")
    mirror = devices.want("pmosHV", w="1.5u", l="4u", ng="1")
    driver1 = devices.want("pmosHV", w="4.6u", l="4u", ng="1")
    load1 = devices.want("nmosHV", w="0.4u", l="5u", ng="1")
    follower2 = devices.want("pmosHV", w="1u", l="2u", ng="1")
    driver2 = devices.want("nmosHV", w="1.3u", l="4u", ng="1")
    load2 = devices.want("pmosHV", w="0.4u", l="5u", ng="1")
    ntap = devices.want("ntap1", w="1u", l="0.6u")
    ptap = devices.want("ptap1", w="2u", l="0.5u")
    devices.make()

    cell = gdstk.Cell("preamp")

    # WELLS AND OXIDE
    rect(cell, THICKOX, 0, 0, cell_width, cell_height)
    rect(cell, NWELL, 0.2, 0.23, 6.12, 7.22)      # vadc1
    rect(cell, NWELL, 10.14, 1.38, 14.06, 4.77)   # shift2
    rect(cell, NWELL, 0.28, 12.98, 13.9, 17.58)   # vdd

    # The kit generates nBuLay 1 um inside a well and the ntap1 PCell draws its own; where the two
    # only half overlap, their union leaves slivers under 1 um (NBL.a), so one box covers both.
    rect(cell, NBULAY, 0.58, 0.61, 5.12, 6.22)
    rect(cell, NBULAY, 11.14, 2.38, 13.68, 4.63)

    # RAILS
    rect(cell, METAL[1], 0, 0, cell_width, rail)
    rect(cell, METAL[1], 0, cell_height - rail, cell_width, cell_height)
    pin(cell, 1, "vss", 0, 0, cell_width, rail)
    pin(cell, 1, "vdd", 0, cell_height - rail, cell_width, cell_height)

    # BOTTOM ROW: STAGE 1 DRIVER, STAGE 1 LOAD, FOLLOWER 2
    place(cell, devices[driver1], 0.82, 2.0)
    driver1_source, driver1_drain = strips(0.82, 2.0, 5.5, 6.6)
    place(cell, devices[ntap], 0.82, 0.85)
    rect(cell, METAL[1], driver1_source[0] - 0.08, 1.1, driver1_source[0] + 0.08, 2.1)
    contact(cell, 3.2, 6.6 + gate_offset, GATPOLY)

    load1_stack = Stack(cell, devices[load1], 6.74, 2.0, 4, 0.4, 5, turned=True)
    place(cell, devices[ptap], 7.08, 0.45)
    rect(cell, METAL[1], 7.08, 0.3, 9.3, 0.9)
    vss_end = load1_stack.last
    rect(cell, METAL[1], vss_end[0] - 0.08, 0.3, vss_end[0] + 0.08, vss_end[1] + 0.08)

    place(cell, devices[follower2], 10.76, 2.0)
    follower2_drain, follower2_source = strips(10.76, 2.0, 13.44, 3.0)
    rect(cell, METAL[1], follower2_drain[0] - 0.08, 0.3, follower2_drain[0] + 0.08, 2.1)
    place(cell, devices[ntap], 12.44, 3.55)
    rect(cell, METAL[1], follower2_source[0] - 0.08, 2.9, follower2_source[0] + 0.08, 3.9)

    # VO1
    # Driver 1 drain to the load gate column at x 6.44, on to follower 2's gate at the top of its
    # Activ; the load's first segment joins from below.
    contact(cell, 6.44, 3.3, GATPOLY)
    contact(cell, 11.3, 3.0 + gate_offset, GATPOLY)
    wire(cell, 1, [(driver1_drain[0], 3.3), (11.3, 3.3)])
    wire(cell, 1, [(6.44, 3.3), (6.44, load1_stack.first[1]), (load1_stack.first[0], load1_stack.first[1])])
    via(cell, 6.44, 2.6, 1, 2)
    wire(cell, 2, [(6.44, 2.6), (6.44, 0.25)])
    pin(cell, 2, "vo1", 6.24, 0, 6.64, 0.5)

    # VADC1
    wire(cell, 1, [(0.25, 1.15), (1.3, 1.15)])
    via(cell, 0.25, 1.15, 1, 2)
    pin(cell, 2, "vadc1", 0, 0.9, 0.45, 1.4)

    # MIDDLE ROW: FOLLOWER 1, SINK, STAGE 2 DRIVER
    place(cell, devices[follower1], 0.6, 8.0)
    follower1_drain, follower1_source = strips(0.6, 8.0, 3.28, 12.0)
    sink1_stack = Stack(cell, devices[sink1], 3.7, 8.0, 2, 2.0, 4)
    driver2_stack = Stack(cell, devices[driver2], 8.8, 8.0, 2, 1.3, 4)

    # VPH
    contact(cell, 1.94, 8.0 - gate_offset, GATPOLY)
    wire(cell, 1, [(1.94, 7.7), (0.25, 7.7), (0.25, 8.15)])
    via(cell, 0.25, 8.15, 1, 2)
    pin(cell, 2, "vph", 0, 7.9, 0.45, 8.4)

    # SHIFT1
    # Sink output is the upper segment's free end; the lower one goes to vss across driver 1.
    wire(cell, 1, [(follower1_source[0], 11.0), (sink1_stack.last[0], 11.0)])
    wire(cell, 1, [(follower1_source[0], 8.1), (follower1_source[0], 6.9), (3.2, 6.9)])
    wire(cell, 1, [(sink1_stack.first[0], sink1_stack.first[1]), (sink1_stack.first[0], 0.3)])

    # VB_SF
    contact(cell, 4.5, 8.0 - gate_offset, GATPOLY)
    wire(cell, 1, [(4.5, 7.7), (4.5, 7.35)])
    via(cell, 4.5, 7.35, 1, 2)
    wire(cell, 2, [(4.5, 7.35), (0.25, 7.35)])
    pin(cell, 2, "vb_sf", 0, 7.1, 0.45, 7.6)

    # VADC2
    vadc2_end = driver2_stack.first
    via(cell, vadc2_end[0], vadc2_end[1], 1, 2)
    wire(cell, 2, [vadc2_end, (10.0, vadc2_end[1]), (10.0, 0.25)])
    pin(cell, 2, "vadc2", 9.8, 0, 10.2, 0.5)

    # SHIFT2 TRUNK
    # One Metal2 line along the right edge joins follower 2, the stage 2 gate and xsource2.
    trunk = 13.8
    wire(cell, 1, [(follower2_source[0], 3.85), (trunk, 3.85)])
    via(cell, trunk, 3.85, 1, 2)
    top = driver2_stack.y1
    contact(cell, 12.9, top + gate_offset, GATPOLY)
    wire(cell, 1, [(12.9, top + gate_offset), (trunk, top + gate_offset)])
    via(cell, trunk, top + gate_offset, 1, 2)
    wire(cell, 2, [(trunk, 3.85), (trunk, 16.2)])

    # TOP ROW: STAGE 2 LOAD, WELL TIE, MIRROR AND SOURCE 2
    load2_stack = Stack(cell, devices[load2], 0.9, 13.6, 2, 0.4, 5)
    place(cell, devices[ntap], 7.1, 13.6)
    rect(cell, METAL[1], 7.5, 13.8, 7.7, cell_height - rail)
    mirror_stack = Stack(cell, devices[mirror], 8.6, 13.6, 2, 1.5, 4, chain=False)

    # VDD
    vdd_load = load2_stack.last
    rect(cell, METAL[1], vdd_load[0] - 0.08, vdd_load[1], vdd_load[0] + 0.08, cell_height - rail)
    mirror_left = mirror_stack.boxes[0][0] + strip_offset
    rect(cell, METAL[1], mirror_left - 0.08, 13.6, mirror_left + 0.08, cell_height - rail)

    # VO
    contact(cell, 4.0, 13.6 - gate_offset, GATPOLY)
    vo_end = load2_stack.first
    wire(cell, 1, [(4.0, 13.3), (vo_end[0], 13.3), (vo_end[0], vo_end[1])])
    via(cell, 2.0, 13.3, 1, 2)
    vo_driver = driver2_stack.last
    via(cell, vo_driver[0], vo_driver[1], 1, 2)
    wire(cell, 2, [(2.0, cell_height - 0.25), (2.0, 13.3), (vo_driver[0], 13.3), vo_driver])
    pin(cell, 2, "vo", 1.8, cell_height - 0.5, 2.2, cell_height)

    # PBIAS
    # Diode of xmirror at the bottom of the mirror stack, down to follower 1's drain.
    mirror_right = mirror_stack.boxes[0][2] - strip_offset
    contact(cell, 12.6, 13.6 - gate_offset, GATPOLY)
    wire(cell, 1, [(12.6, 13.3), (mirror_right, 13.3), (mirror_right, 13.7)])
    wire(cell, 1, [(follower1_drain[0], 11.9), (follower1_drain[0], 12.75), (12.6, 12.75), (12.6, 13.3)])

    # SHIFT2 AT SOURCE 2
    source2_right = mirror_stack.boxes[1][2] - strip_offset
    via(cell, source2_right, 16.2, 1, 2)
    wire(cell, 2, [(source2_right, 16.2), (trunk, 16.2)])
    return cell


def differencing(devices):
    pitch, unit_size = 5.1, 3.6          # capacitor sites, 5 x 5
    cell_width, cell_height = 37.0, 25.2

    def gate_contact(cell, x, y, poly_x0, poly_x1, edge):
        """Gate contact 0.34 um beyond the Activ edge, with poly filled up to it."""
        contact(cell, x, y, GATPOLY)
        rect(cell, GATPOLY, poly_x0, edge, poly_x1, y + (0.15 if y > edge else -0.15))

    def via1(cell, x, y):
        via(cell, x, y, 1, 2)

    nmos_out = devices.want("nmosHV", w="2u", l="4u", ng="4")
    nmos_tail = devices.want("nmosHV", w="0.5u", l="4u", ng="1")
    nmos_input = devices.want("nmosHV", w="8u", l="2u", ng="1")
    nmos_switch = devices.want("nmosHV", w="0.3u", l="0.45u", ng="1")
    pmos_mirror = devices.want("pmosHV", w="0.3u", l="4u", ng="1")
    pmos_out = devices.want("pmosHV", w="3u", l="0.45u", ng="2")
    unit = devices.want("cmim", w="3.6u", l="3.6u")
    miller = devices.want("cmim", w="9.6u", l="9.6u")
    ptap = devices.want("ptap1", w="1u", l="1u")
    ptap_low = devices.want("ptap1", w="1u", l="0.5u")  # under the tail: pSD 0.47 um from its gate (pSD.j1 0.40)
    ntap = devices.want("ntap1", w="1u", l="1u")
    stack_m1_m4 = devices.want("via_stack", b_layer="Metal1", t_layer="Metal4", vn_columns="2", vn_rows="2")
    stack_m1_m5 = devices.want("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns="2", vn_rows="2")
    stack_m2_tm2 = devices.want("via_stack", b_layer="Metal2", t_layer="TopMetal2", vn_columns="2", vn_rows="2")
    devices.make()
    cell = gdstk.Cell("differencing")

    # RAILS AND WELLS
    rect(cell, METAL[1], 0, 0, cell_width, 0.8)                  # vss
    rect(cell, METAL[1], 0, cell_height - 0.8, cell_width, cell_height)  # vdd
    rect(cell, THICKOX, 0, 0.6, 25.8, 23.4)
    rect(cell, NWELL, 1.38, 19.88, 22.58, 23.2)
    place(cell, devices[ptap], 0.3, 1.0)
    rect(cell, METAL[1], 0.38, 0.5, 1.22, 1.5)
    place(cell, devices[ntap], 17.5, 21.5)
    rect(cell, METAL[1], 17.58, 22.0, 18.42, 24.6)

    # OUTPUT SINK AND TAIL SOURCE
    x7, y7 = 2.0, 2.0
    place(cell, devices[nmos_out], x7, y7)
    strips = [x7 + 0.15 + 4.38 * k for k in range(5)]
    for k in (0, 2, 4):
        rect(cell, METAL[1], strips[k] - 0.08, 0.5, strips[k] + 0.08, y7 + 0.1)
    for k in (1, 3):
        via1(cell, strips[k], y7 + 0.25)
    for k in range(4):
        gate_contact(cell, x7 + 2.34 + 4.38 * k, y7 + 0.84, x7 + 0.34 + 4.38 * k, x7 + 4.34 + 4.38 * k, y7 + 0.5)
    x5 = 20.6
    place(cell, devices[nmos_tail], x5, y7)
    rect(cell, METAL[1], x5 + 0.07, 0.5, x5 + 0.23, y7 + 0.1)
    gate_contact(cell, x5 + 2.34, y7 + 0.84, x5 + 0.34, x5 + 4.34, y7 + 0.5)
    # The tie at the left edge is over 20 um from the tail's far end, so the tail has its own.
    place(cell, devices[ptap_low], x5 + 2.4, y7 - 1.0)
    rect(cell, METAL[1], x5 + 2.48, 0.5, x5 + 3.32, y7 - 0.75)
    wire(cell, 1, [(0.3, y7 + 0.84), (x5 + 2.34, y7 + 0.84)])        # vb_diff
    via1(cell, 0.3, y7 + 0.84)
    wire(cell, 2, [(strips[1], y7 + 0.25), (24.5, y7 + 0.25)])        # vdiff

    # INPUT PAIR
    x1, x2, y1 = 8.71, 13.0, 5.0
    place(cell, devices[nmos_input], x1, y1)
    place(cell, devices[nmos_input], x2, y1)
    tail_wire = [(x1 + 0.15, y1 + 0.1), (x1 + 0.15, 4.6), (x5 + 4.53, 4.6), (x5 + 4.53, y7 + 0.4)]
    wire(cell, 1, tail_wire)
    wire(cell, 1, [(x2 + 0.15, y1 + 0.1), (x2 + 0.15, 4.6)])
    float_x, float_y = x1 + 1.34, y1 + 8.34
    gate_contact(cell, float_x, float_y, x1 + 0.34, x1 + 2.34, y1 + 8.0)
    gate_contact(cell, x2 + 1.34, float_y, x2 + 0.34, x2 + 2.34, y1 + 8.0)
    d1_x, x_x = x1 + 2.53, x2 + 2.53
    via1(cell, d1_x, 12.5)
    via1(cell, x_x, 12.5)

    # RESET SWITCH
    # rst leaves to the left and the floating node to the right, so the two never run side by side.
    xr, yr = 6.8, 13.6
    place(cell, devices[nmos_switch], xr, yr)
    gate_contact(cell, xr + 0.565, yr - 0.34, xr + 0.34, xr + 0.79, yr)
    wire(cell, 1, [(0.3, yr - 0.34), (xr + 0.565, yr - 0.34)])      # rst
    via1(cell, 0.3, yr - 0.34)
    rect(cell, METAL[1], xr + 0.9, float_y + 0.25, float_x + 0.08, yr + 0.23)
    rect(cell, METAL[1], float_x - 0.08, float_y, float_x + 0.08, yr + 0.23)
    place(cell, devices[stack_m1_m5], float_x, float_y)
    wire(cell, 1, [(xr + 0.15, yr + 0.1), (xr + 0.15, 15.0), (24.5, 15.0)])  # vdiff
    via1(cell, 24.5, 15.0)

    # VREF
    vref_y = 10.0
    wire(cell, 1, [(x2 + 1.34, float_y), (x2 + 1.34, 13.9), (24.0, 13.9), (24.0, vref_y), (36.7, vref_y)])
    via1(cell, 36.7, vref_y)

    # MIRROR AND OUTPUT SOURCE
    xp3, xp4, yp = 2.0, 8.0, 21.5
    place(cell, devices[pmos_mirror], xp3, yp)
    place(cell, devices[pmos_mirror], xp4, yp)
    for x in (xp3, xp4):
        gate_contact(cell, x + 2.34, yp - 0.34, x + 0.34, x + 4.34, yp)
        rect(cell, METAL[1], x + 4.45, yp + 0.1, x + 4.61, cell_height - 0.5)
    wire(cell, 1, [(xp3 + 0.15, yp + 0.1), (xp3 + 0.15, yp - 0.34), (d1_x, yp - 0.34)])   # d1
    via1(cell, d1_x, yp - 0.34)
    wire(cell, 2, [(d1_x, 12.5), (d1_x, yp - 0.34)])
    wire(cell, 1, [(xp4 + 0.15, yp + 0.1), (xp4 + 0.15, 22.4)])                          # x
    via1(cell, xp4 + 0.15, 22.4)
    wire(cell, 2, [(xp4 + 0.15, 22.4), (x_x, 22.4), (x_x, 12.5)])
    xp6, yp6 = 20.0, 20.5
    place(cell, devices[pmos_out], xp6, yp6)
    for k in (0, 2):
        rect(cell, METAL[1], xp6 + 0.07 + 0.83 * k, yp6 + 0.1, xp6 + 0.23 + 0.83 * k, cell_height - 0.5)
    for k in (0, 1):
        gate_contact(cell, xp6 + 0.565 + 0.83 * k, yp6 - 0.34, xp6 + 0.34 + 0.83 * k, xp6 + 0.79 + 0.83 * k, yp6)
    wire(cell, 1, [(x_x, yp6 - 0.34), (xp6 + 1.395, yp6 - 0.34)])
    via1(cell, x_x, yp6 - 0.34)
    via1(cell, xp6 + 0.98, yp6 + 0.75)
    wire(cell, 2, [(xp6 + 0.98, yp6 + 0.75), (24.5, yp6 + 0.75), (24.5, y7 + 0.25)])     # vdiff

    # CAPACITOR ARRAY
    # Nine active units in a ring of sixteen dummies. The floating node is the merged Metal5 of the
    # inner 3 x 3; the dummies share a Metal5 ring of their own, shorted to their top plates and to
    # the shield, so they add no capacitance to it.
    def corner(i, j):
        return 0.6 + pitch * i, 0.6 + pitch * j

    def centre(i, j):
        x, y = corner(i, j)
        return x + unit_size / 2, y + unit_size / 2

    for i in range(5):
        for j in range(5):
            place(cell, devices[unit], *corner(i, j))
    inner = [(i, j) for i in (1, 2, 3) for j in (1, 2, 3)]
    ring = [(i, j) for i in range(5) for j in range(5) if (i, j) not in inner]
    gap = pitch - unit_size - 1.2
    for i, j in inner:                                           # floating node bridges
        cx, cy = centre(i, j)
        if (i + 1, j) in inner:
            rect(cell, METAL[5], cx + 2.4, cy - 0.5, cx + 2.4 + gap, cy + 0.5)
        if (i, j + 1) in inner:
            rect(cell, METAL[5], cx - 0.5, cy + 2.4, cx + 0.5, cy + 2.4 + gap)
    c1 = [site for site in inner if site != (2, 2)]
    for i, j in c1:                                              # vo top plates
        cx, cy = centre(i, j)
        if (i + 1, j) in c1 and j != 2:
            rect(cell, METAL[6], cx + 1.26, cy - 0.82, cx + pitch - 1.26, cy + 0.82)
        if (i, j + 1) in c1 and i != 2:
            rect(cell, METAL[6], cx - 0.82, cy + 1.26, cx + 0.82, cy + pitch - 1.26)
    for i, j in ring:                                            # dummies
        cx, cy = centre(i, j)
        for di, dj in ((1, 0), (0, 1)):
            if (i + di, j + dj) not in ring:
                continue
            mx, my = cx + di * pitch / 2, cy + dj * pitch / 2
            if di:
                rect(cell, METAL[5], cx + 2.4, cy - 2.4, cx + pitch - 2.4, cy + 2.4)
                rect(cell, METAL[6], cx + 1.26, cy - 0.82, cx + pitch - 1.26, cy + 0.82)
                rect(cell, VIA[4], mx - 0.095, my - 1.095, mx + 0.095, my - 0.905)
            else:
                rect(cell, METAL[5], cx - 2.4, cy + 2.4, cx + 2.4, cy + pitch - 2.4)
                rect(cell, METAL[6], cx - 0.82, cy + 1.26, cx + 0.82, cy + pitch - 1.26)
                rect(cell, VIA[4], mx - 1.095, my - 0.095, mx - 0.905, my + 0.095)
            rect(cell, TOPVIA1, mx - 0.21, my - 0.21, mx + 0.21, my + 0.21)

    # SHIELD
    # A vss Metal4 plane under the whole array; the floating node drops through the only hole.
    array_edge = 4 * pitch + unit_size + 1.2
    shield = gdstk.rectangle((0, 0), (array_edge, array_edge))
    hole = gdstk.rectangle((float_x - 1.0, float_y - 0.96), (float_x + 1.0, float_y + 0.96))
    for polygon in gdstk.boolean(shield, hole, "not", layer=METAL[4][0], datatype=METAL[4][1]):
        cell.add(polygon)
    for x in (3.0, 23.0):
        place(cell, devices[stack_m1_m4], x, 0.4)

    # TOP PLATE EXITS
    # vo and vdiff leave the array on TopMetal2 because TopMetal1 cannot pass between the unit plates.
    def topvia2(x, y):
        rect(cell, TOPVIA2, x - 0.45, y - 0.45, x + 0.45, y + 0.45)

    stack_x, vo_y, vdiff_y = 27.5, 7.5, 12.6
    cx, cy = centre(3, 1)
    topvia2(cx, cy)
    rect(cell, TOPMETAL2, cx - 1.0, vo_y - 1.0, stack_x + 1.0, vo_y + 1.0)
    cx, cy = centre(2, 2)
    topvia2(cx, cy)
    rect(cell, TOPMETAL2, cx - 1.0, vdiff_y - 1.0, stack_x + 1.0, vdiff_y + 1.0)
    place(cell, devices[stack_m2_tm2], stack_x, vo_y)
    place(cell, devices[stack_m2_tm2], stack_x, vdiff_y)
    wire(cell, 2, [(stack_x, vo_y), (cell_width - 0.3, vo_y)])
    wire(cell, 2, [(24.5, vdiff_y), (cell_width - 0.3, vdiff_y)])

    # MILLER CAPACITOR
    cc_x, cc_y = 26.4, 15.0
    place(cell, devices[miller], cc_x, cc_y)
    topvia2(27.75, 16.5)
    rect(cell, TOPMETAL2, 26.75, vdiff_y - 1.0, 28.75, 17.5)
    rect(cell, METAL[5], 30.6, 13.5, 31.4, cc_y - 0.6)
    place(cell, devices[stack_m1_m5], 31.0, 13.85)
    wire(cell, 1, [(x_x, 16.5), (31.0, 16.5), (31.0, 13.85)])       # x
    via1(cell, x_x, 16.5)

    # PINS
    pin(cell, 1, "vss", 0, 0, 1.0, 0.8)
    pin(cell, 1, "vdd", 0, cell_height - 0.8, 1.0, cell_height)
    pin(cell, 2, "vb_diff", 0, y7 + 0.59, 0.6, y7 + 1.09)
    pin(cell, 2, "rst", 0, yr - 0.59, 0.6, yr - 0.09)
    pin(cell, 2, "vo", cell_width - 0.6, vo_y - 0.25, cell_width, vo_y + 0.25)
    pin(cell, 2, "vref", cell_width - 0.6, vref_y - 0.25, cell_width, vref_y + 0.25)
    pin(cell, 2, "vdiff", cell_width - 0.6, vdiff_y - 0.25, cell_width, vdiff_y + 0.25)
    return cell


def comparator(devices):
    cell_width = 6.7
    pair_x = 0.6               # left edge of xm1
    pair_gap = 0.36
    long_x = 1.0               # left edge of every L = 4 um device

    # ROWS
    # Both taps sit inside the thick-oxide marker, which must pass them by 0.27 um, and the ntap needs
    # 0.62 um of NWell around it there (NW.e1).
    y_ptap = 0.27
    y_xm7 = 1.02
    y_xm5 = 2.02
    y_pair = 3.22
    y_xm3 = 8.52
    y_xm4 = 9.12
    y_xm6 = 10.17
    y_ntap = 11.22
    cell_height = 12.36

    def gate_contact(cell, x, y, poly_y):
        """Poly contact at (x, y) with a GatPoly bridge to the gate edge at poly_y."""
        contact(cell, x, y, GATPOLY)
        rect(cell, GATPOLY, x - 0.15, min(y, poly_y), x + 0.15, max(y, poly_y))
        m1_pad(cell, x, y)

    pair = devices.want("nmosHV", w="4u", l="2u", ng="1")
    mirror = devices.want("pmosHV", w="0.3u", l="4u", ng="1")
    output_p = devices.want("pmosHV", w="0.6u", l="4u", ng="1")
    sink = devices.want("nmosHV", w="0.5u", l="4u", ng="1")
    ptap = devices.want("ptap1", w="4.7u", l="0.3u")
    ntap = devices.want("ntap1", w="4.22u", l="0.52u")
    devices.make()

    cell = gdstk.Cell("comparator")
    xm2_x = pair_x + 2.68 + pair_gap
    drain_x = long_x + 0.15          # drain strips of the long devices
    source_x = long_x + 4.53         # source strips of the long devices
    middle_x = long_x + 2.34

    # DEVICES
    place(cell, devices[pair], pair_x, y_pair)                   # xm1
    place(cell, devices[pair], xm2_x, y_pair)                    # xm2
    place(cell, devices[mirror], long_x, y_xm3)                  # xm3
    place(cell, devices[mirror], long_x, y_xm4)                  # xm4
    place(cell, devices[output_p], long_x, y_xm6)                # xm6
    place(cell, devices[sink], long_x, y_xm7)                    # xm7
    place(cell, devices[sink], long_x, y_xm5)                    # xm5
    place(cell, devices[ptap], 1.0, y_ptap)
    place(cell, devices[ntap], 1.24, y_ntap)

    # WELL, IMPLANT AND THICK OXIDE
    rect(cell, NWELL, 0, y_xm3 - 0.62, cell_width, cell_height)
    rect(cell, PSD, long_x - 0.18, y_xm3 - 0.4, long_x + 4.86, y_xm6 + 1.0)
    rect(cell, THICKOX, 0, 0, cell_width, cell_height)

    # RAILS
    pin(cell, 1, "vss", 0, 0, cell_width, y_ptap + 0.35)
    pin(cell, 1, "vdd", 0, y_ntap - 0.05, cell_width, cell_height)
    wire(cell, 1, [(source_x, y_ptap), (source_x, y_xm5 + 0.5)])
    wire(cell, 1, [(source_x, y_xm3), (source_x, y_ntap)])

    # BIAS SINKS, ONE GATE FOR XM7 AND XM5
    rect(cell, GATPOLY, long_x + 0.34, y_xm7 + 0.68, long_x + 4.34, y_xm5 - 0.18)
    gate_y = y_xm7 + 0.75
    contact(cell, middle_x, gate_y, GATPOLY)
    m1_pad(cell, middle_x, gate_y)
    via(cell, middle_x, gate_y, 1, 2)
    wire(cell, 2, [(middle_x, gate_y), (cell_width - 0.25, gate_y)])
    pin(cell, 2, "vb_cmp", cell_width - 0.6, gate_y - 0.15, cell_width - 0.15, gate_y + 0.15)

    # TAIL
    tail_y = y_pair - 0.35
    tail_left = pair_x + 2.53
    tail_right = xm2_x + 2.53
    wire(cell, 1, [(drain_x, y_xm5 + 0.25), (drain_x, tail_y), (tail_right, tail_y), (tail_right, y_pair + 0.5)])
    wire(cell, 1, [(tail_left, tail_y), (tail_left, y_pair + 0.5)])

    # INPUT GATES
    gate_y = y_pair + 4.34
    inn_x = pair_x + 1.34
    inp_x = xm2_x + 1.34
    for x in (inn_x, inp_x):
        gate_contact(cell, x, gate_y, y_pair + 4.18)
        via(cell, x, gate_y, 1, 2)
    wire(cell, 2, [(0.25, gate_y), (inn_x, gate_y)])
    wire(cell, 2, [(inp_x, gate_y), (cell_width - 0.25, gate_y)])
    pin(cell, 2, "inn", 0.15, gate_y - 0.15, 0.6, gate_y + 0.15)
    pin(cell, 2, "inp", cell_width - 0.6, gate_y - 0.15, cell_width - 0.15, gate_y + 0.15)

    # MIRROR, ONE GATE FOR XM3 AND XM4, DIODE AT XM3
    rect(cell, GATPOLY, long_x + 0.34, y_xm3 + 0.48, long_x + 4.34, y_xm4 - 0.18)
    d1_x = pair_x + 0.15
    d1_y = y_xm3 - 0.34
    gate_x = long_x + 0.6
    gate_contact(cell, gate_x, d1_y, y_xm3 - 0.18)
    wire(cell, 1, [(d1_x, y_pair + 3.5), (d1_x, d1_y), (gate_x, d1_y)])
    wire(cell, 1, [(drain_x, d1_y), (drain_x, y_xm3 + 0.3)])

    # X TO XM6 GATE
    x_x = xm2_x + 0.15
    x_y = y_xm4 + 0.82
    gate_contact(cell, x_x, x_y, y_xm6 - 0.18)
    wire(cell, 1, [(x_x, y_pair + 3.5), (x_x, x_y)])
    wire(cell, 1, [(drain_x, y_xm4 + 0.15), (x_x, y_xm4 + 0.15)])

    # OUTPUT
    out_x = 0.3
    wire(cell, 1, [(drain_x, y_xm6 + 0.3), (out_x, y_xm6 + 0.3), (out_x, y_xm7 + 0.25), (drain_x, y_xm7 + 0.25)])
    via(cell, out_x, y_xm7 + 0.25, 1, 2)
    pin(cell, 2, "out", out_x - 0.15, 0.15, out_x + 0.15, y_xm7 + 0.395)
    return cell


def handshake(devices):
    # COLUMNS
    # Two PMOS chains run along the top, their devices overlapping by their source/drain regions: the
    # ack inverter, xset, stage 1's starved pull-up and xcharge, then stage 2's starved pull-up. Below
    # them, from left to right: the ack inverter with xdischarge, the request stack, xrst_n with the
    # stage-2 NMOS.
    x_chain = 0.7
    x_requests = 4.3
    x_stage = 9.55            # stage 2 PMOS above, xrst_n and xrstb_n below
    pitch = 0.83              # L = 0.45 um devices overlapping by one source/drain region
    cell_width = 12.8

    # ROWS
    # NMOS are aligned at their top edge. Between the rows lie the NMOS gate contacts, a track for
    # refr and the PMOS gate contacts.
    y_ptap = 0.27
    top_nmos = 2.2
    y_nmos_gate = 2.55
    y_refr = 3.02
    y_pmos = 3.8
    y_pmos_gate = y_pmos - 0.34
    y_ntap = y_pmos + 0.76
    cell_height = y_ntap + 1.14

    def gate_contact(cell, x, y):
        contact(cell, x, y, GATPOLY)
        m1_pad(cell, x, y, 0.3)

    short_n = devices.want("nmosHV", w="0.3u", l="0.45u", ng="1")
    short_p = devices.want("pmosHV", w="0.3u", l="0.45u", ng="1")
    trip_n = devices.want("nmosHV", w="0.3u", l="1u", ng="1")
    limit_p = devices.want("pmosHV", w="0.3u", l="1u", ng="1")
    charge = devices.want("pmosHV", w="0.3u", l="4u", ng="1")
    request = devices.want("nmosHV", w="1u", l="0.45u", ng="1")
    ptap = devices.want("ptap1", w="11.8u", l="0.3u")
    ntap = devices.want("ntap1", w="11.56u", l="0.52u")
    devices.make()

    cell = gdstk.Cell("handshake")

    # PMOS CHAINS
    # Strips of the first chain, left to right: ackb, vdd, rst, hold, vdd, refr. The second chain's are
    # vdd, hold2 and rst_n.
    strip = [x_chain + 0.15]
    for length in (0.45, 0.45, 0.45, 1.0, 4.0):
        strip.append(strip[-1] + length + 0.38)
    gate = [x + 0.19 for x in strip[:-1]]            # left edge of each gate
    for x, device in zip(gate, (short_p, short_p, short_p, limit_p, charge)):
        place(cell, devices[device], x - 0.34, y_pmos)   # xack_p, xset, xhold, xlimit, xcharge
    place(cell, devices[limit_p], x_stage, y_pmos)                         # xbuffer_limit
    place(cell, devices[short_p], x_stage + 1.38, y_pmos)                  # xrstb_p
    ackb_x, vdd1_x, rst_x, hold_x, vdd2_x, refr_x = strip
    vdd3_x, hold2_x, rst_n_x = x_stage + 0.15, x_stage + 1.53, x_stage + 2.36

    # NMOS
    place(cell, devices[short_n], x_chain, top_nmos - 0.3)                 # xack_n
    place(cell, devices[short_n], x_chain + pitch, top_nmos - 0.3)         # xdischarge
    place(cell, devices[trip_n], x_stage, top_nmos - 0.3)                  # xrst_n
    place(cell, devices[short_n], x_stage + 1.38, top_nmos - 0.3)          # xrstb_n
    for index in range(4):                                                 # xon, xon_enable, xoff_enable, xoff
        place(cell, devices[request], x_requests + index * pitch, top_nmos - 1.0)
    place(cell, devices[ptap], 0.5, y_ptap)
    place(cell, devices[ntap], 0.62, y_ntap)
    discharge_refr_x = x_chain + 2 * pitch + 0.15
    stage_rst_x = x_stage + 0.15
    stage_vss_x = x_stage + 1.53

    # WELL, IMPLANT AND THICK OXIDE
    rect(cell, NWELL, 0, y_pmos - 0.62, cell_width, cell_height)
    rect(cell, PSD, x_chain - 0.18, y_pmos - 0.4, rst_n_x + 0.33, y_pmos + 0.7)
    rect(cell, THICKOX, 0, 0, cell_width, cell_height)

    # RAILS
    pin(cell, 1, "vss", 0, 0, cell_width, y_ptap + 0.35)
    pin(cell, 1, "vdd", 0, y_ntap - 0.05, cell_width, cell_height)
    request_vss_x = x_requests + 2 * pitch + 0.15
    for x, bottom in ((x_chain + pitch + 0.15, top_nmos - 0.3), (request_vss_x, top_nmos - 1.0),
                      (stage_vss_x, top_nmos - 0.3)):
        wire(cell, 1, [(x, y_ptap), (x, bottom + 0.15)])
    for x in (vdd1_x, vdd2_x, vdd3_x):
        wire(cell, 1, [(x, y_pmos + 0.15), (x, y_ntap)])
    for x in (hold_x, hold2_x, rst_x):
        m1_pad(cell, x, y_pmos + 0.15)

    # ACK, ONE POLY FOR BOTH INVERTER GATES, BAR UNDER XDISCHARGE
    ack_x = gate[0] + 0.225
    rect(cell, GATPOLY, gate[0], top_nmos + 0.18, gate[0] + 0.45, y_pmos - 0.18)
    rect(cell, GATPOLY, gate[0], top_nmos - 0.7, x_chain + pitch + 0.79, top_nmos - 0.48)
    contact(cell, ack_x, y_nmos_gate, GATPOLY)
    m1_pad(cell, ack_x, y_nmos_gate, 0.3)
    via(cell, ack_x, y_nmos_gate, 1, 2)
    wire(cell, 2, [(0.25, y_nmos_gate), (ack_x, y_nmos_gate)])
    pin(cell, 2, "ack", 0.15, y_nmos_gate - 0.15, 0.6, y_nmos_gate + 0.15)

    # ACKB TO XSET
    wire(cell, 1, [(ackb_x, top_nmos - 0.15), (ackb_x, y_pmos + 0.15)])
    set_x = gate[1] + 0.225
    rect(cell, GATPOLY, gate[1], y_pmos_gate, gate[1] + 0.45, y_pmos)
    gate_contact(cell, set_x, y_pmos_gate)
    wire(cell, 1, [(ackb_x, y_pmos_gate), (set_x, y_pmos_gate)])

    # REFR
    # xdischarge's drain, the gates of xhold and xrst_n, and the drain of xcharge, along one Metal1
    # track between the contact rows.
    hold_gate_x = gate[2] + 0.225
    trip_gate_x = x_stage + 0.84
    wire(cell, 1, [(discharge_refr_x, top_nmos - 0.15), (discharge_refr_x, y_refr), (trip_gate_x, y_refr),
                   (trip_gate_x, y_nmos_gate)])
    rect(cell, GATPOLY, gate[2], y_pmos_gate, gate[2] + 0.45, y_pmos)
    gate_contact(cell, hold_gate_x, y_pmos_gate)
    wire(cell, 1, [(hold_gate_x, y_refr), (hold_gate_x, y_pmos_gate)])
    rect(cell, GATPOLY, x_stage + 0.34, top_nmos, x_stage + 1.34, y_nmos_gate + 0.15)
    gate_contact(cell, trip_gate_x, y_nmos_gate)
    wire(cell, 1, [(refr_x, y_refr), (refr_x, y_pmos + 0.15)])

    # VB_REFR
    # Poly bars under the vdd and refr strips join the gates of xlimit, xcharge and xbuffer_limit.
    rect(cell, GATPOLY, gate[3] + 0.5, y_pmos_gate - 0.15, gate[4] + 0.5, y_pmos - 0.07)
    rect(cell, GATPOLY, gate[4] + 3.5, y_pmos - 0.27, x_stage + 0.84, y_pmos - 0.07)
    gate_contact(cell, vdd2_x, y_pmos_gate)
    via(cell, vdd2_x, y_pmos_gate, 1, 2)
    bias_y = y_pmos_gate - 0.06
    wire(cell, 2, [(0.25, bias_y), (vdd2_x, bias_y)])
    pin(cell, 2, "vb_refr", 0.15, bias_y - 0.15, 0.6, bias_y + 0.15)

    # RST
    # From xset and xhold at the left along Metal3 over the chain, down on Metal2 to xrst_n, and on to
    # the one poly that gates xrstb_n and xrstb_p.
    rst_y = y_pmos + 0.15
    stack(cell, rst_x, rst_y, 1, 3)
    wire(cell, 3, [(0.4, rst_y), (stage_rst_x, rst_y)])
    pin(cell, 2, "rst", 0.15, rst_y - 0.15, 0.65, rst_y + 0.15)
    via(cell, 0.4, rst_y, 2, 3)
    stack(cell, stage_rst_x, rst_y, 2, 3)
    wire(cell, 2, [(stage_rst_x, rst_y), (stage_rst_x, y_nmos_gate)])
    wire(cell, 1, [(stage_rst_x, top_nmos - 0.15), (stage_rst_x, y_nmos_gate)])
    via(cell, stage_rst_x, y_nmos_gate, 1, 2)
    buffer_gate = x_stage + 1.38 + 0.34
    rect(cell, GATPOLY, buffer_gate, top_nmos + 0.18, buffer_gate + 0.45, y_pmos - 0.18)
    buffer_x = buffer_gate + 0.225
    gate_contact(cell, buffer_x, y_nmos_gate)
    via(cell, buffer_x, y_nmos_gate, 1, 2)
    wire(cell, 2, [(stage_rst_x, y_nmos_gate), (buffer_x, y_nmos_gate)])

    # RST_N, ON METAL3 FROM STAGE 2 BACK TO THE REQUEST ENABLES
    wire(cell, 1, [(rst_n_x, top_nmos - 0.15), (rst_n_x, y_pmos + 0.15)])
    enable_x = request_vss_x
    enable_y = top_nmos + 0.4
    rst_n_y = y_pmos_gate - 0.06
    stack(cell, rst_n_x, rst_n_y, 1, 3)
    wire(cell, 3, [(rst_n_x, rst_n_y), (enable_x, rst_n_y), (enable_x, enable_y)])
    rect(cell, GATPOLY, x_requests + pitch + 0.34, top_nmos + 0.07, x_requests + 2 * pitch + 0.79, enable_y + 0.15)
    gate_contact(cell, enable_x, enable_y)
    stack(cell, enable_x, enable_y, 1, 3)

    # ON AND OFF, CONTACTS UNDER THE REQUEST STACK
    input_y = top_nmos - 1.24
    for name, index in (("on", 0), ("off", 3)):
        x = x_requests + index * pitch + 0.565
        rect(cell, GATPOLY, x - 0.15, input_y, x + 0.15, top_nmos - 1.0)
        gate_contact(cell, x, input_y)
        via(cell, x, input_y, 1, 2)
        pin(cell, 2, name, x - 0.15, 0.15, x + 0.15, input_y + 0.145)

    # REQUEST LINES TO THE OUTER EDGE
    for name, index, y in (("req_on_n", 0, top_nmos - 0.15), ("req_off_n", 4, top_nmos - 0.7)):
        x = x_requests + index * pitch + 0.15
        via(cell, x, y, 1, 2)
        wire(cell, 2, [(x, y), (cell_width - 0.25, y)])
        pin(cell, 2, name, cell_width - 0.6, y - 0.15, cell_width - 0.15, y + 0.15)
    return cell


# ASSEMBLED CORE
def ports(cell):
    """Pin label positions of a leaf: {name: (x, y, level)}."""
    found = {}
    for label in cell.labels:
        for level, layer in PIN.items():
            if (label.layer, label.texttype) == layer:
                found[label.text] = (label.origin[0], label.origin[1], level)
    return found


class Placed:
    """A leaf placed at (x, y), optionally flipped top to bottom, with its pins in pixel coordinates."""

    def __init__(self, cell, leaf, x, y, flip=False):
        (_, bottom), (_, top) = leaf.bounding_box()
        height = top - bottom
        self.origin = (x, y + height) if flip else (x, y)
        cell.add(gdstk.Reference(leaf, self.origin, x_reflection=flip))
        self.flip, self.pins = flip, ports(leaf)

    def __getitem__(self, name):
        x, y, _ = self.pins[name]
        return (snap(self.origin[0] + x), snap(self.origin[1] - y if self.flip else self.origin[1] + y))


def snap(value):
    return round(value / 0.005) * 0.005


def stack(cell, x, y, bottom, top):
    """Vias from metal bottom up to metal top on the 5 nm grid, the inner pads large enough to stand alone."""
    x, y = snap(x), snap(y)
    via(cell, x, y, bottom, top)
    for level in range(bottom + 1, top):
        rect(cell, METAL[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    return x, y


def label(cell, level, name, point):
    """A net name on metal in the top cell."""
    x, y = point
    cell.add(gdstk.Label(name, (x, y), layer=TEXT[level][0], texttype=TEXT[level][1]))


# ARRAY STRAPS
# The pixel's pitch box, and each shared line as a strap across it: (metal level, centre y, width).
# Level 7 is TopMetal2. The array benches take the same widths to build their resistor ladders.
PITCH = 46.4
PITCH_ORIGIN = (-2.95, -21.2)
RAIL_WIDTH = 3.0
ADC_WIDTH = 2.0
BIAS_WIDTH = 0.3
STRAPS = {
    "vss": (7, -19.7, RAIL_WIDTH),
    "vadc1": (7, -15.2, ADC_WIDTH),
    "vadc2": (7, -11.2, ADC_WIDTH),
    "vdd": (7, -2.7, RAIL_WIDTH),
    "vb_refr": (5, -18.8, BIAS_WIDTH),
    "vb_diff": (5, -18.2, BIAS_WIDTH),
    "vb_pr": (5, -17.6, BIAS_WIDTH),
    "vg_pr": (5, -17.0, BIAS_WIDTH),
    "vref": (5, -16.4, BIAS_WIDTH),
    "vb_sf": (5, -13.8, BIAS_WIDTH),
    "vb_cmp": (5, -12.59, BIAS_WIDTH),
    "voff": (5, -12.0, BIAS_WIDTH),
    "von": (5, -10.3, BIAS_WIDTH),
}
TOPMETAL2_PIN, TOPMETAL2_TEXT = (134, 2), (134, 25)


def array_tap(cell, x, y, bottom, top):
    """A via stack from metal bottom up to metal top (7 is TopMetal2), with two by two vias up to Metal5."""
    x, y = snap(x), snap(y)
    for level in range(bottom, min(top, 5) + 1):
        rect(cell, METAL[level], x - 0.35, y - 0.31, x + 0.35, y + 0.31)
    for level in range(bottom, min(top, 5)):
        for dx in (-0.205, 0.205):
            for dy in (-0.205, 0.205):
                rect(cell, VIA[level], x + dx - 0.095, y + dy - 0.095, x + dx + 0.095, y + dy + 0.095)
    if top >= 6:
        rect(cell, TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        rect(cell, METAL[6], x - 0.95, y - 0.95, x + 0.95, y + 0.95)
    if top == 7:
        rect(cell, TOPVIA2, x - 0.45, y - 0.45, x + 0.45, y + 0.45)
        rect(cell, TOPMETAL2, x - 1.0, y - 1.0, x + 1.0, y + 1.0)


def array_straps(cell, taps):
    """Every strap with its pin, and the rail and line taps given as {name: [(x, y, bottom level)]}."""
    left = PITCH_ORIGIN[0]
    for name, (level, y, width) in STRAPS.items():
        layer = TOPMETAL2 if level == 7 else METAL[level]
        rect(cell, layer, left, y - width / 2, left + PITCH, y + width / 2)
        pin_layer, text_layer = (TOPMETAL2_PIN, TOPMETAL2_TEXT) if level == 7 else (PIN[level], TEXT[level])
        x0, half = left + 0.5, min(width, 1.0) / 2
        rect(cell, pin_layer, x0, y - half, x0 + 2 * half, y + half)
        for text in (pin_layer, text_layer):
            cell.add(gdstk.Label(name, (x0 + half, y), layer=text[0], texttype=text[1]))
    for name, points in taps.items():
        for x, y, bottom in points:
            array_tap(cell, x, y, bottom, STRAPS[name][0])


def bias_drop(cell, x, y, line_y):
    """A bias pin at (x, y) on Metal2 joined to its Metal5 strap at line_y by a Metal4 run."""
    if abs(y - line_y) < 0.01:
        stack(cell, x, y, 2, 5)
        return
    stack(cell, x, y, 2, 4)
    wire(cell, 4, [(x, y), (x, line_y)], width=0.4)
    stack(cell, x, line_y, 4, 5)


def pixel(leaves):
    cell = gdstk.Cell("pixel")

    # FLOORPLAN
    # The differencing stage with its array is on top. Below it, from left to right: the comparators
    # abutted over the handshake (flipped so that the vss rails meet), the photoreceptor, the preamp.
    # rst leaves the handshake on the left and climbs the left side, so pd, at the photoreceptor's
    # left edge, sees no switching wire nearer than the comparators.
    diff = Placed(cell, leaves["differencing"], 0, 0)
    cmp_off = Placed(cell, leaves["comparator"], 0, -14.36)
    cmp_on = Placed(cell, leaves["comparator"], 6.7, -14.36)
    (_, hand_bottom), (_, hand_top) = leaves["handshake"].bounding_box()
    hand = Placed(cell, leaves["handshake"], 0.3, -14.36 - (hand_top - hand_bottom), flip=True)
    photo = Placed(cell, leaves["photoreceptor"], 16.4, -9.9)
    pre = Placed(cell, leaves["preamp"], 27.3, -20.0)

    # VPH
    x, y = photo["vph"]
    stack(cell, x, y, 2, 3)
    rect(cell, METAL[3], x - 0.7, y - 0.1, x, y + 0.1)
    tx, ty = pre["vph"]
    stack(cell, tx, ty, 2, 3)
    wire(cell, 3, [(x, y), (x + 1.2, y), (x + 1.2, ty), (tx, ty)])

    # VO
    x, y = pre["vo"]
    tx, ty = diff["vo"]
    stack(cell, x, y, 2, 3)
    wire(cell, 3, [(x, y), (x, -1.5), (37.5, -1.5)])
    stack(cell, 37.5, -1.5, 3, 4)
    wire(cell, 4, [(37.5, -1.5), (37.5, ty)])
    stack(cell, 37.5, ty, 3, 4)
    wire(cell, 3, [(37.5, ty), (tx, ty)])
    stack(cell, tx, ty, 2, 3)

    # VDIFF
    # The two comparator inputs face each other across the abutment and join on Metal2.
    x, y = cmp_off["inp"]
    rect(cell, METAL[2], x, y - 0.15, cmp_on["inn"][0], y + 0.15)
    stack(cell, 6.7, y, 2, 4)
    wire(cell, 4, [(6.7, y), (6.7, -0.9)])
    stack(cell, 6.7, -0.9, 3, 4)
    wire(cell, 3, [(6.7, -0.9), (38.2, -0.9)])
    stack(cell, 38.2, -0.9, 3, 4)
    tx, ty = diff["vdiff"]
    wire(cell, 4, [(38.2, -0.9), (38.2, ty)])
    stack(cell, 38.2, ty, 3, 4)
    wire(cell, 3, [(38.2, ty), (tx, ty)])
    stack(cell, tx, ty, 2, 3)

    # RST
    x, y = hand["rst"]
    tx, ty = diff["rst"]
    stack(cell, x, y, 2, 3)
    wire(cell, 3, [(x, y), (-1.0, y), (-1.0, ty), (tx, ty)])
    stack(cell, tx, ty, 2, 3)

    # ON AND OFF
    x, y = cmp_on["out"]
    tx, ty = hand["on"]
    stack(cell, x, y, 2, 3)
    wire(cell, 3, [(x, y), (x, ty), (tx, ty)])
    stack(cell, tx, ty, 2, 3)
    x, y = cmp_off["out"]
    tx, ty = hand["off"]
    stack(cell, x, y, 2, 4)
    wire(cell, 4, [(x, y), (x, ty - 0.9), (tx, ty - 0.9), (tx, ty)])
    stack(cell, tx, ty, 2, 4)

    # VB_CMP
    x, y = cmp_off["vb_cmp"]
    tx, ty = cmp_on["vb_cmp"]
    stack(cell, x, y, 2, 3)
    stack(cell, tx, ty, 2, 3)
    wire(cell, 3, [(x, y), (tx, ty)])

    # VSS
    # A strap down the left side, the merged comparator and handshake rails, and a bus under the preamp.
    rect(cell, METAL[2], -2.8, -20.8, -2.2, 0.8)
    for y in (0.4, -14.36, -20.6):
        stack(cell, -2.5, y, 1, 2)
    rect(cell, METAL[1], -2.8, 0.1, 0.0, 0.7)
    rect(cell, METAL[1], -2.8, -14.8, 0.3, -13.9)
    rect(cell, METAL[1], -2.8, -20.8, 41.4, -20.4)
    for x in (27.7, 41.0):
        rect(cell, METAL[1], x - 0.2, -20.6, x + 0.2, -19.8)
    rect(cell, METAL[1], 15.1, -9.9, 16.4, -9.5)
    rect(cell, METAL[2], 15.1, -20.8, 15.7, -9.5)
    stack(cell, 15.4, -9.7, 1, 2)
    stack(cell, 15.4, -20.6, 1, 2)

    # VDD
    # A strap up the right side; the comparator, photoreceptor and preamp rails meet along the
    # band's top, and the handshake's rail climbs to them beside the comparators.
    rect(cell, METAL[2], 42.7, -2.4, 43.3, 25.2)
    rect(cell, METAL[1], 37.0, 24.5, 43.3, 25.1)
    rect(cell, METAL[1], 41.4, -2.4, 43.3, -2.0)
    stack(cell, 43.0, 24.8, 1, 2)
    stack(cell, 43.0, -2.2, 1, 2)
    rect(cell, METAL[1], 13.4, -2.4, 27.3, -2.0)
    rect(cell, METAL[1], 13.1, -19.4, 14.7, -18.8)
    rect(cell, METAL[2], 14.1, -19.4, 14.7, -2.0)
    stack(cell, 14.4, -19.1, 1, 2)
    stack(cell, 14.4, -2.2, 1, 2)

    # STRAPS
    # The shared lines and rails cross the whole pitch, so abutted pixels join them along a row.
    array_straps(cell, {"vss": [(-1.2, -19.55, 1), (20.0, -19.55, 1), (30.0, -19.55, 1)],
                        "vdd": [(14.4, -3.2, 2), (42.0, -2.2, 1)],
                        "vadc2": [(37.3, -11.2, 2)]})
    for x in (-1.2, 20.0, 30.0):
        rect(cell, METAL[1], x - 0.35, -20.8, x + 0.35, -19.55)
    x, y = pre["vadc1"]
    stack(cell, x, y, 2, 4)
    wire(cell, 4, [(x, y), (x, STRAPS["vadc1"][1])])
    array_tap(cell, x, STRAPS["vadc1"][1], 4, 7)

    # BIAS LINES
    # Each gate line drops from its Metal5 strap to the leaf pin on a Metal4 run of its own; vb_diff
    # leaves the differencing leaf on Metal2 along the left side, outside the vss plane of the array.
    # vb_refr first leaves the handshake on Metal2 to the left, because rst's stack sits just below its pin.
    x, y = hand["vb_refr"]
    wire(cell, 2, [(x, y), (-0.3, y)])
    refr_drop = (-0.3, y)
    x, y = diff["vref"]
    wire(cell, 2, [(x, y), (36.0, y)])
    for name, (x, y) in (("vb_refr", refr_drop), ("vb_pr", photo["vb_pr"]), ("vg_pr", photo["vg_pr"]),
                         ("vref", (36.0, y)), ("vb_sf", pre["vb_sf"]), ("vb_cmp", cmp_on["vb_cmp"]),
                         ("voff", cmp_off["inn"]), ("von", cmp_on["inp"])):
        bias_drop(cell, x, y, STRAPS[name][1])
    x, y = diff["vb_diff"]
    wire(cell, 2, [(x, y), (-1.6, y), (-1.6, STRAPS["vb_diff"][1])])
    stack(cell, -1.6, STRAPS["vb_diff"][1], 2, 5)

    # PORTS
    for placed, names in ((photo, ["pd"]), (hand, ["ack", "req_on_n", "req_off_n"])):
        for name in names:
            pin_label(cell, name, placed[name])

    # INNER NETS
    # Labelled so that benches can probe them by their schematic names.
    for name, point in (("vph", photo["vph"]), ("vo", diff["vo"]), ("vdiff", diff["vdiff"]), ("rst", diff["rst"]),
                        ("on", hand["on"]), ("off", hand["off"])):
        label(cell, 2, name, point)
    return cell


def pin_label(cell, name, point):
    x, y = point
    rect(cell, PIN[2], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.add(gdstk.Label(name, (x, y), layer=PIN[2][0], texttype=PIN[2][1]))
    label(cell, 2, name, point)


# MAIN
LEAVES = {"photoreceptor": photoreceptor, "preamp": preamp, "differencing": differencing,
          "comparator": comparator, "handshake": handshake}


def plot(cell, path):
    """A PNG of the drawn core: wells, diffusion, poly, the metals and the capacitor plates."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon

    shown = [(NWELL, "#f5deb3"), (ACTIV, "#4caf50"), (GATPOLY, "#d32f2f"), (METAL[1], "#1e88e5"),
             (METAL[2], "#8e24aa"), (METAL[3], "#00897b"), (METAL[4], "#9e9d24"), (MIM, "#424242"),
             (METAL[5], "#ef6c00"), (TOPMETAL2, "#6d4c41")]
    figure, axes = plt.subplots(figsize=(7, 7))
    polygons = cell.get_polygons()
    for layer, colour in shown:
        for polygon in polygons:
            if (polygon.layer, polygon.datatype) == layer:
                axes.add_patch(Polygon(polygon.points, closed=True, fc=colour, ec="none",
                                       alpha=0.15 if layer in (MIM, METAL[5], TOPMETAL2) else 0.45))
    for label in cell.labels:
        if (label.layer, label.texttype) in (PIN[2], PIN[5], TOPMETAL2_PIN):
            axes.annotate(label.text, label.origin, fontsize=6)
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set(xlim=(x0 - 1, x1 + 1), ylim=(y0 - 1, y1 + 1), aspect="equal", xlabel="x (um)", ylabel="y (um)",
             title=f"pixel core, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def abutted(core, count):
    """count x count cores at the pitch, for checking what abutment does to the rules."""
    cell = gdstk.Cell("pixel_array")
    cell.add(gdstk.Reference(core, (0, 0), columns=count, rows=count, spacing=(PITCH, PITCH)))
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds", help="folder for one GDS a cell")
    parser.add_argument("--plot", help="PNG of the assembled core")
    parser.add_argument("--array", type=int, default=0, help="also write pixel_array.gds, N x N abutted cores")
    args = parser.parse_args(argv)
    out = Path(args.out)

    devices = Devices(ROOT / "build/pcells")
    leaves = {name: draw(devices) for name, draw in LEAVES.items()}
    for name, cell in leaves.items():
        write(cell, out / f"{name}.gds")
    core = pixel(leaves)
    write(core, out / "pixel.gds")
    (x0, y0), (x1, y1) = core.bounding_box()
    print(f"pixel core {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.1f} um2")
    if args.plot:
        plot(core, args.plot)
    if args.array:
        write(abutted(core, args.array), out / "pixel_array.gds")


if __name__ == "__main__":
    try:
        main()
    except LayoutError as error:
        sys.exit(f"core.py: {error}")
