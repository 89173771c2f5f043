import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from core import *

TOPVIA1, TOPVIA2, TOPMETAL2 = (125, 0), (133, 0), (134, 0)
PITCH, UNIT = 5.1, 3.6          # capacitor sites, 5 x 5
WIDTH_UM, HEIGHT_UM = 37.0, 25.2


def gate_contact(cell, x, y, poly_x0, poly_x1, edge):
    """Gate contact 0.34 um beyond the Activ edge, with poly filled up to it."""
    contact(cell, x, y, GATPOLY)
    rect(cell, GATPOLY, poly_x0, edge, poly_x1, y + (0.15 if y > edge else -0.15))


def via1(cell, x, y):
    via(cell, x, y, 1, 2)


devices = Devices("build/pcells/differencing")
nmos_out = devices.want("nmosHV", w="2u", l="4u", ng="4")
nmos_tail = devices.want("nmosHV", w="0.5u", l="4u", ng="1")
nmos_input = devices.want("nmosHV", w="8u", l="2u", ng="1")
nmos_switch = devices.want("nmosHV", w="0.3u", l="0.45u", ng="1")
pmos_mirror = devices.want("pmosHV", w="0.3u", l="4u", ng="1")
pmos_out = devices.want("pmosHV", w="3u", l="0.45u", ng="2")
unit = devices.want("cmim", w="3.6u", l="3.6u")
miller = devices.want("cmim", w="9.6u", l="9.6u")
ptap = devices.want("ptap1", w="1u", l="1u")
ntap = devices.want("ntap1", w="1u", l="1u")
stack_m1_m4 = devices.want("via_stack", b_layer="Metal1", t_layer="Metal4", vn_columns="2", vn_rows="2")
stack_m1_m5 = devices.want("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns="2", vn_rows="2")
stack_m2_tm2 = devices.want("via_stack", b_layer="Metal2", t_layer="TopMetal2", vn_columns="2", vn_rows="2")
devices.make()
cell = gdstk.Cell("differencing")

# RAILS AND WELLS
rect(cell, METAL[1], 0, 0, WIDTH_UM, 0.8)                  # vss
rect(cell, METAL[1], 0, HEIGHT_UM - 0.8, WIDTH_UM, HEIGHT_UM)  # vdd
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
    rect(cell, METAL[1], x + 4.45, yp + 0.1, x + 4.61, HEIGHT_UM - 0.5)
wire(cell, 1, [(xp3 + 0.15, yp + 0.1), (xp3 + 0.15, yp - 0.34), (d1_x, yp - 0.34)])   # d1
via1(cell, d1_x, yp - 0.34)
wire(cell, 2, [(d1_x, 12.5), (d1_x, yp - 0.34)])
wire(cell, 1, [(xp4 + 0.15, yp + 0.1), (xp4 + 0.15, 22.4)])                          # x
via1(cell, xp4 + 0.15, 22.4)
wire(cell, 2, [(xp4 + 0.15, 22.4), (x_x, 22.4), (x_x, 12.5)])
xp6, yp6 = 20.0, 20.5
place(cell, devices[pmos_out], xp6, yp6)
for k in (0, 2):
    rect(cell, METAL[1], xp6 + 0.07 + 0.83 * k, yp6 + 0.1, xp6 + 0.23 + 0.83 * k, HEIGHT_UM - 0.5)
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
    return 0.6 + PITCH * i, 0.6 + PITCH * j


def centre(i, j):
    x, y = corner(i, j)
    return x + UNIT / 2, y + UNIT / 2


for i in range(5):
    for j in range(5):
        place(cell, devices[unit], *corner(i, j))
inner = [(i, j) for i in (1, 2, 3) for j in (1, 2, 3)]
ring = [(i, j) for i in range(5) for j in range(5) if (i, j) not in inner]
gap = PITCH - UNIT - 1.2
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
        rect(cell, METAL[6], cx + 1.26, cy - 0.82, cx + PITCH - 1.26, cy + 0.82)
    if (i, j + 1) in c1 and i != 2:
        rect(cell, METAL[6], cx - 0.82, cy + 1.26, cx + 0.82, cy + PITCH - 1.26)
for i, j in ring:                                            # dummies
    cx, cy = centre(i, j)
    for di, dj in ((1, 0), (0, 1)):
        if (i + di, j + dj) not in ring:
            continue
        mx, my = cx + di * PITCH / 2, cy + dj * PITCH / 2
        if di:
            rect(cell, METAL[5], cx + 2.4, cy - 2.4, cx + PITCH - 2.4, cy + 2.4)
            rect(cell, METAL[6], cx + 1.26, cy - 0.82, cx + PITCH - 1.26, cy + 0.82)
            rect(cell, VIA[4], mx - 0.095, my - 1.095, mx + 0.095, my - 0.905)
        else:
            rect(cell, METAL[5], cx - 2.4, cy + 2.4, cx + 2.4, cy + PITCH - 2.4)
            rect(cell, METAL[6], cx - 0.82, cy + 1.26, cx + 0.82, cy + PITCH - 1.26)
            rect(cell, VIA[4], mx - 1.095, my - 0.095, mx - 0.905, my + 0.095)
        rect(cell, TOPVIA1, mx - 0.21, my - 0.21, mx + 0.21, my + 0.21)

# SHIELD
# A vss Metal4 plane under the whole array; the floating node drops through the only hole.
array_edge = 4 * PITCH + UNIT + 1.2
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
wire(cell, 2, [(stack_x, vo_y), (WIDTH_UM - 0.3, vo_y)])
wire(cell, 2, [(24.5, vdiff_y), (WIDTH_UM - 0.3, vdiff_y)])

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
pin(cell, 1, "vdd", 0, HEIGHT_UM - 0.8, 1.0, HEIGHT_UM)
pin(cell, 2, "vb_diff", 0, y7 + 0.59, 0.6, y7 + 1.09)
pin(cell, 2, "rst", 0, yr - 0.59, 0.6, yr - 0.09)
pin(cell, 2, "vo", WIDTH_UM - 0.6, vo_y - 0.25, WIDTH_UM, vo_y + 0.25)
pin(cell, 2, "vref", WIDTH_UM - 0.6, vref_y - 0.25, WIDTH_UM, vref_y + 0.25)
pin(cell, 2, "vdiff", WIDTH_UM - 0.6, vdiff_y - 0.25, WIDTH_UM, vdiff_y + 0.25)

write(cell, "build/gds/differencing.gds")
