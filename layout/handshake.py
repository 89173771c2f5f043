#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from core import *

# COLUMNS
# The reset inverters face the differencing stage on the left, the request stack the outer edge on
# the right. Devices that share a source or a series node overlap by their source/drain region.
X_INVERTERS = 0.7         # xrst pair, then xrstb pair sharing the supply strip
X_REFR = 3.5              # xdischarge below, xcharge above, drains on one column
X_REQUESTS = 5.0          # xon, xon_enable, xoff_enable, xoff in one diffusion
PITCH_SHARED = 0.83       # L = 0.45 um devices overlapping by one source/drain region
WIDTH_CELL = 12.8

# ROWS
# NMOS are aligned at their top edge, so every gate contact between the rows clears both diffusions.
Y_PTAP = 0.27
TOP_NMOS = 2.2
Y_PMOS = 3.44
Y_NTAP = 4.2
HEIGHT_CELL = 5.34


def m1_pad(cell, x, y, size=0.32):
    """Metal1 landing large enough for M1.d on its own."""
    rect(cell, METAL[1], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def gate_contact(cell, x, y):
    contact(cell, x, y, GATPOLY)
    m1_pad(cell, x, y, 0.3)


def main():
    devices = Devices(Path(__file__).resolve().parent.parent / "build/pcells/handshake")
    inverter_n = devices.want("nmosHV", w="0.3u", l="1u", ng="1")
    inverter_p = devices.want("pmosHV", w="0.3u", l="1u", ng="1")
    buffer_n = devices.want("nmosHV", w="0.3u", l="0.45u", ng="1")
    buffer_p = devices.want("pmosHV", w="0.3u", l="0.45u", ng="1")
    discharge = devices.want("nmosHV", w="0.6u", l="0.45u", ng="1")
    charge = devices.want("pmosHV", w="0.3u", l="8u", ng="1")
    request = devices.want("nmosHV", w="1u", l="0.45u", ng="1")
    ptap = devices.want("ptap1", w="11.8u", l="0.3u")
    ntap = devices.want("ntap1", w="11.56u", l="0.52u")
    devices.make()

    cell = gdstk.Cell("handshake")
    buffer_x = X_INVERTERS + 1.38                 # xrstb overlaps the supply region of xrst
    rst_x = X_INVERTERS + 0.15
    supply_x = X_INVERTERS + 1.53
    rst_n_x = buffer_x + 0.98
    refr_x = X_REFR + 0.15
    y_inverter_n = TOP_NMOS - 0.3

    # DEVICES
    place(cell, devices[inverter_n], X_INVERTERS, y_inverter_n)          # xrst_n
    place(cell, devices[buffer_n], buffer_x, y_inverter_n)                # xrstb_n
    place(cell, devices[inverter_p], X_INVERTERS, Y_PMOS)                 # xrst_p
    place(cell, devices[buffer_p], buffer_x, Y_PMOS)                      # xrstb_p
    place(cell, devices[discharge], X_REFR, TOP_NMOS - 0.6)               # xdischarge
    place(cell, devices[charge], X_REFR, Y_PMOS)                          # xcharge
    for index in range(4):                                                # xon, xon_enable, xoff_enable, xoff
        place(cell, devices[request], X_REQUESTS + index * PITCH_SHARED, TOP_NMOS - 1.0)
    place(cell, devices[ptap], 0.5, Y_PTAP)
    place(cell, devices[ntap], 0.62, Y_NTAP)

    # WELL, IMPLANT AND THICK OXIDE
    rect(cell, NWELL, 0, Y_PMOS - 0.62, WIDTH_CELL, HEIGHT_CELL)
    rect(cell, PSD, X_INVERTERS - 0.18, Y_PMOS - 0.4, X_REFR + 8.86, Y_PMOS + 0.7)
    rect(cell, THICKOX, 0, 0, WIDTH_CELL, HEIGHT_CELL)

    # RAILS
    pin(cell, 1, "vss", 0, 0, WIDTH_CELL, Y_PTAP + 0.35)
    pin(cell, 1, "vdd", 0, Y_NTAP - 0.05, WIDTH_CELL, HEIGHT_CELL)
    request_vss_x = X_REQUESTS + 2 * PITCH_SHARED + 0.15
    for x, y in ((supply_x, y_inverter_n), (X_REFR + 0.98, TOP_NMOS - 0.6), (request_vss_x, TOP_NMOS - 1.0)):
        wire(cell, 1, [(x, Y_PTAP), (x, y + 0.15)])
    for x in (supply_x, X_REFR + 8.53):
        wire(cell, 1, [(x, Y_PMOS + 0.15), (x, Y_NTAP)])

    # INVERTER GATES, POLY FROM NMOS TO PMOS
    for left, length in ((X_INVERTERS + 0.34, 1.0), (buffer_x + 0.34, 0.45)):
        rect(cell, GATPOLY, left, TOP_NMOS + 0.18, left + length, Y_PMOS - 0.18)

    # RST
    rst_gate = (buffer_x + 0.565, TOP_NMOS + 0.3)
    wire(cell, 1, [(rst_x, y_inverter_n), (rst_x, Y_PMOS + 0.3)])
    contact(cell, *rst_gate, GATPOLY)
    wire(cell, 1, [(rst_x, rst_gate[1]), rst_gate])
    via(cell, rst_x, rst_gate[1], 1, 2)
    pin(cell, 2, "rst", 0.15, rst_gate[1] - 0.15, rst_x + 0.145, rst_gate[1] + 0.15)

    # REFR
    refr_gate = (X_INVERTERS + 0.84, Y_PMOS - 0.34)
    contact(cell, *refr_gate, GATPOLY)
    wire(cell, 1, [refr_gate, (refr_x, refr_gate[1])])
    wire(cell, 1, [(refr_x, TOP_NMOS - 0.6), (refr_x, Y_PMOS + 0.3)])

    # RST_N, ON METAL2 OVER THE REFR WIRING
    request_gate_y = TOP_NMOS + 0.4
    enable_x = X_REQUESTS + 2 * PITCH_SHARED + 0.15
    for y in (y_inverter_n + 0.15, Y_PMOS + 0.15):
        m1_pad(cell, rst_n_x, y)
        via(cell, rst_n_x, y, 1, 2)
    wire(cell, 2, [(rst_n_x, y_inverter_n + 0.15), (rst_n_x, Y_PMOS + 0.15)])
    wire(cell, 2, [(rst_n_x, request_gate_y), (enable_x, request_gate_y)])
    rect(cell, GATPOLY, X_REQUESTS + PITCH_SHARED + 0.34, TOP_NMOS + 0.07,
         X_REQUESTS + 2 * PITCH_SHARED + 0.79, request_gate_y + 0.15)
    gate_contact(cell, enable_x, request_gate_y)
    via(cell, enable_x, request_gate_y, 1, 2)

    # ACK, POLY LED LEFT UNDER XDISCHARGE
    ack_gate = (X_REFR - 0.2, TOP_NMOS - 1.0)
    rect(cell, GATPOLY, ack_gate[0] - 0.15, ack_gate[1] - 0.15, X_REFR + 0.79, ack_gate[1] + 0.15)
    rect(cell, GATPOLY, X_REFR + 0.34, ack_gate[1], X_REFR + 0.79, TOP_NMOS - 0.6)
    gate_contact(cell, *ack_gate)
    via(cell, *ack_gate, 1, 2)
    wire(cell, 2, [(0.25, ack_gate[1]), ack_gate])
    pin(cell, 2, "ack", 0.15, ack_gate[1] - 0.15, 0.6, ack_gate[1] + 0.15)

    # ON AND OFF, CONTACTS UNDER THE REQUEST STACK
    input_y = TOP_NMOS - 1.24
    for name, index in (("on", 0), ("off", 3)):
        x = X_REQUESTS + index * PITCH_SHARED + 0.565
        rect(cell, GATPOLY, x - 0.15, input_y, x + 0.15, TOP_NMOS - 1.0)
        gate_contact(cell, x, input_y)
        via(cell, x, input_y, 1, 2)
        pin(cell, 2, name, x - 0.15, 0.15, x + 0.15, input_y + 0.145)

    # REQUEST LINES TO THE OUTER EDGE
    for name, index, y in (("req_on_n", 0, TOP_NMOS - 0.15), ("req_off_n", 4, TOP_NMOS - 0.7)):
        x = X_REQUESTS + index * PITCH_SHARED + 0.15
        via(cell, x, y, 1, 2)
        wire(cell, 2, [(x, y), (WIDTH_CELL - 0.25, y)])
        pin(cell, 2, name, WIDTH_CELL - 0.6, y - 0.15, WIDTH_CELL - 0.15, y + 0.15)

    # VB_REFR
    bias_x = X_REFR + 6.0
    bias_y = Y_PMOS - 0.34
    rect(cell, GATPOLY, bias_x - 0.15, bias_y, bias_x + 0.15, Y_PMOS)
    gate_contact(cell, bias_x, bias_y)
    via(cell, bias_x, bias_y, 1, 2)
    wire(cell, 2, [(bias_x, bias_y), (bias_x, HEIGHT_CELL - 0.25)])
    pin(cell, 2, "vb_refr", bias_x - 0.15, HEIGHT_CELL - 0.75, bias_x + 0.15, HEIGHT_CELL - 0.15)

    write(cell, Path(__file__).resolve().parent.parent / "build/gds/handshake.gds")


if __name__ == "__main__":
    main()
