#!/usr/bin/env python3
"""Pixel core layout: kit PCell devices placed in rows and wired by hand with gdstk."""

import argparse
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
        self.folder.mkdir(parents=True, exist_ok=True)
        request = self.folder / "request.txt"
        request.write_text("".join(f"{name} {pcell} " + " ".join(f"{k}={v}" for k, v in params.items()) + "\n"
                                   for name, (pcell, params) in self.wanted.items()))
        kit = os.environ.get("PDK_ROOT")
        if not kit or not Path(kit, "ihp-sg13g2/libs.tech/klayout").is_dir():
            raise LayoutError("PDK_ROOT does not hold ihp-sg13g2")
        env = dict(os.environ, KLAYOUT_PATH=f"{kit}/ihp-sg13g2/libs.tech/klayout")
        done = subprocess.run(["klayout", "-zz", "-t", "-r", str(ROOT / "layout/pcells.py"),
                               "-rd", f"request={request}"], env=env, capture_output=True, text=True, timeout=600)
        if done.returncode != 0:
            raise LayoutError(f"KLayout failed on the PCells: {done.stderr.strip()[-500:]}")
        for name in self.wanted:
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


def write(cell, path):
    """Write one cell and every cell under it."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
