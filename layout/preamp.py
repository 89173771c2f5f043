#!/usr/bin/env python3
"""Preamplifier leaf: two follower and common-source pairs in three rows, three wells."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from core import *  # noqa: E402,F403

WIDTH_CELL, HEIGHT_CELL = 14.1, 18.0
NBULAY = (32, 0)
RAIL = 0.4
GAP = 0.36  # between stacked segments, so their gate polys just meet
GATE_CONTACT = 0.30  # contact centre beyond the Activ edge, so its GatPoly pad overlaps the end cap
STRIP = 0.15  # source and drain strip centre inside the Activ end


class Stack:
    """Series segments of one PCell, stacked across the channel with one merged gate.

    Unturned segments lie one above the other (strips at the left and right ends); turned ones lie
    side by side (strips at the bottom and top ends). In a chain, neighbours are joined at alternate
    ends, and `first` and `last` are the free strip centres of the two end segments. Without a chain
    the stack is two devices that only share their gate.
    """

    def __init__(self, cell, device, x, y, count, width, length, turned=False, chain=True):
        self.boxes = []
        pitch = width + GAP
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
                ends.append([((x0 + x1) / 2, y0 + STRIP), ((x0 + x1) / 2, y1 - STRIP)])
            else:
                ends.append([(x0 + STRIP, (y0 + y1) / 2), (x1 - STRIP, (y0 + y1) / 2)])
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
    return (x0 + STRIP, (y0 + y1) / 2), (x1 - STRIP, (y0 + y1) / 2)


def build(folder="build/pcells/preamp", out="build/gds/preamp.gds"):
    devices = Devices(folder)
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
    rect(cell, THICKOX, 0, 0, WIDTH_CELL, HEIGHT_CELL)
    rect(cell, NWELL, 0.2, 0.23, 6.12, 7.22)      # vadc1
    rect(cell, NWELL, 10.14, 1.38, 14.06, 4.77)   # shift2
    rect(cell, NWELL, 0.28, 12.98, 13.9, 17.58)   # vdd

    # The kit generates nBuLay 1 um inside a well and the ntap1 PCell draws its own; where the two
    # only half overlap, their union leaves slivers under 1 um (NBL.a), so one box covers both.
    rect(cell, NBULAY, 0.58, 0.61, 5.12, 6.22)
    rect(cell, NBULAY, 11.14, 2.38, 13.68, 4.63)

    # RAILS
    rect(cell, METAL[1], 0, 0, WIDTH_CELL, RAIL)
    rect(cell, METAL[1], 0, HEIGHT_CELL - RAIL, WIDTH_CELL, HEIGHT_CELL)
    pin(cell, 1, "vss", 0, 0, WIDTH_CELL, RAIL)
    pin(cell, 1, "vdd", 0, HEIGHT_CELL - RAIL, WIDTH_CELL, HEIGHT_CELL)

    # BOTTOM ROW: STAGE 1 DRIVER, STAGE 1 LOAD, FOLLOWER 2
    place(cell, devices[driver1], 0.82, 2.0)
    driver1_source, driver1_drain = strips(0.82, 2.0, 5.5, 6.6)
    place(cell, devices[ntap], 0.82, 0.85)
    rect(cell, METAL[1], driver1_source[0] - 0.08, 1.1, driver1_source[0] + 0.08, 2.1)
    contact(cell, 3.2, 6.6 + GATE_CONTACT, GATPOLY)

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
    contact(cell, 11.3, 3.0 + GATE_CONTACT, GATPOLY)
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
    contact(cell, 1.94, 8.0 - GATE_CONTACT, GATPOLY)
    wire(cell, 1, [(1.94, 7.7), (0.25, 7.7), (0.25, 8.15)])
    via(cell, 0.25, 8.15, 1, 2)
    pin(cell, 2, "vph", 0, 7.9, 0.45, 8.4)

    # SHIFT1
    # Sink output is the upper segment's free end; the lower one goes to vss across driver 1.
    wire(cell, 1, [(follower1_source[0], 11.0), (sink1_stack.last[0], 11.0)])
    wire(cell, 1, [(follower1_source[0], 8.1), (follower1_source[0], 6.9), (3.2, 6.9)])
    wire(cell, 1, [(sink1_stack.first[0], sink1_stack.first[1]), (sink1_stack.first[0], 0.3)])

    # VB_SF
    contact(cell, 4.5, 8.0 - GATE_CONTACT, GATPOLY)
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
    contact(cell, 12.9, top + GATE_CONTACT, GATPOLY)
    wire(cell, 1, [(12.9, top + GATE_CONTACT), (trunk, top + GATE_CONTACT)])
    via(cell, trunk, top + GATE_CONTACT, 1, 2)
    wire(cell, 2, [(trunk, 3.85), (trunk, 16.2)])

    # TOP ROW: STAGE 2 LOAD, WELL TIE, MIRROR AND SOURCE 2
    load2_stack = Stack(cell, devices[load2], 0.9, 13.6, 2, 0.4, 5)
    place(cell, devices[ntap], 7.1, 13.6)
    rect(cell, METAL[1], 7.5, 13.8, 7.7, HEIGHT_CELL - RAIL)
    mirror_stack = Stack(cell, devices[mirror], 8.6, 13.6, 2, 1.5, 4, chain=False)

    # VDD
    vdd_load = load2_stack.last
    rect(cell, METAL[1], vdd_load[0] - 0.08, vdd_load[1], vdd_load[0] + 0.08, HEIGHT_CELL - RAIL)
    mirror_left = mirror_stack.boxes[0][0] + STRIP
    rect(cell, METAL[1], mirror_left - 0.08, 13.6, mirror_left + 0.08, HEIGHT_CELL - RAIL)

    # VO
    contact(cell, 4.0, 13.6 - GATE_CONTACT, GATPOLY)
    vo_end = load2_stack.first
    wire(cell, 1, [(4.0, 13.3), (vo_end[0], 13.3), (vo_end[0], vo_end[1])])
    via(cell, 2.0, 13.3, 1, 2)
    vo_driver = driver2_stack.last
    via(cell, vo_driver[0], vo_driver[1], 1, 2)
    wire(cell, 2, [(2.0, HEIGHT_CELL - 0.25), (2.0, 13.3), (vo_driver[0], 13.3), vo_driver])
    pin(cell, 2, "vo", 1.8, HEIGHT_CELL - 0.5, 2.2, HEIGHT_CELL)

    # PBIAS
    # Diode of xmirror at the bottom of the mirror stack, down to follower 1's drain.
    mirror_right = mirror_stack.boxes[0][2] - STRIP
    contact(cell, 12.6, 13.6 - GATE_CONTACT, GATPOLY)
    wire(cell, 1, [(12.6, 13.3), (mirror_right, 13.3), (mirror_right, 13.7)])
    wire(cell, 1, [(follower1_drain[0], 11.9), (follower1_drain[0], 12.75), (12.6, 12.75), (12.6, 13.3)])

    # SHIFT2 AT SOURCE 2
    source2_right = mirror_stack.boxes[1][2] - STRIP
    via(cell, source2_right, 16.2, 1, 2)
    wire(cell, 2, [(source2_right, 16.2), (trunk, 16.2)])

    write(cell, out)
    return cell


if __name__ == "__main__":
    build()
