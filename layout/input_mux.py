# Input mux layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (box, column_via, extend_column, finish, hwire, label, layout, mos, ntap,  # noqa: E402
                     ptap, via, vwire)

# Device sizes as in the netlist, (w, l, ng) in um with w the total width
SIZES = {
    "xinvn": (0.74, 0.13, 1), "xinvp": (1.12, 0.13, 1),
    "xdivn": (1, 0.13, 1), "xdivp": (20, 0.13, 4),  # PMOS sized for 3 kohm at 0.60 V
    "xpadn": (1, 0.13, 1), "xpadp": (20, 0.13, 4),
}

PORTS = ["div", "pad", "sel", "out", "vdda", "vssa"]

GDS_PATH = "build/gds/input_mux.gds"
PNG_PATH = "doc/blocks/input_mux.png"

# Rows from the bottom edge
VSS_RAIL = (0.0, 0.8)
SEL_LOW = 1.2
SELB_LOW = 1.7
N_TOP = SELB_LOW + 0.29 + SIZES["xdivn"][0]
P_BOTTOM = N_TOP + 0.9
P_TOP = P_BOTTOM + SIZES["xdivp"][0] / SIZES["xdivp"][2]
SELB_HIGH = P_TOP + 0.29
SEL_HIGH = SELB_HIGH + 0.5
VDD_RAIL = (SEL_HIGH + 0.42, SEL_HIGH + 1.22)
SOURCE_Y = P_BOTTOM + 1.5
OUT_Y = P_BOTTOM + 3.5
PAD_Y = (N_TOP + P_BOTTOM) / 2

# Columns from the left edge
SEL_X = 0.4
SELB_X = 0.9
INV_X = 1.5
DIV_X = 2.91
PAD_X = DIV_X + 2.84


def gate_strap(cell, device, side):
    """Contacted poly bar across the device's fingers beyond its active, with a Metal1 strap.

    The strap clears the contact columns by 0.18 um, so a Via1 can sit anywhere on it.
    """
    x1 = min(x - w / 2 for x, w in device.gates)
    x2 = max(x + w / 2 for x, w in device.gates)
    if x2 - x1 < 0.36:
        middle = (x1 + x2) / 2
        x1, x2 = middle - 0.18, middle + 0.18
    y = device.top + 0.29 if side == "top" else device.bottom - 0.29
    edge = device.top if side == "top" else device.bottom
    box(cell, "GatPoly", x1, y - 0.17, x2, y + 0.17)
    for x, w in device.gates:
        box(cell, "GatPoly", x - w / 2, y, x + w / 2, edge)
    count = max(1, int((x2 - x1 - 0.14 + 0.18) // 0.34))
    start = (x1 + x2) / 2 - (count * 0.34 - 0.18) / 2
    for k in range(count):
        left = round((start + k * 0.34) * 200) / 200
        box(cell, "Cont", left, y - 0.08, left + 0.16, y + 0.08)
    # widen a single finger's strap to the 0.09 um2 Metal1 minimum area
    middle, half = (x1 + x2) / 2, max((x2 - x1) / 2, 0.23)
    box(cell, "Metal1", middle - half, y - 0.11, middle + half, y + 0.11)
    return middle


def side_pad(cell, device, y):
    """Contacted poly pad left of a single gate, between the rows at y."""
    x, w = device.gates[0]
    contact = device.left - 0.05
    box(cell, "GatPoly", device.left - 0.23, y - 0.17, x + w / 2, y + 0.17)
    box(cell, "Cont", contact - 0.08, y - 0.08, contact + 0.08, y + 0.08)
    box(cell, "Metal1", contact - 0.13, y - 0.11, contact + 0.13, y + 0.11)
    return contact


def draw():
    top = layout.create_cell("input_mux")

    # place each PMOS straight over its NMOS, the NMOS columns under the PMOS's first two
    inv_n = mos(top, "nmos", SIZES["xinvn"], INV_X, N_TOP - SIZES["xinvn"][0])
    inv_p = mos(top, "pmos", SIZES["xinvp"], INV_X, P_BOTTOM)
    div_n = mos(top, "nmos", SIZES["xdivn"], DIV_X, N_TOP - SIZES["xdivn"][0])
    div_p = mos(top, "pmos", SIZES["xdivp"], DIV_X, P_BOTTOM)
    pad_n = mos(top, "nmos", SIZES["xpadn"], PAD_X, N_TOP - SIZES["xpadn"][0])
    pad_p = mos(top, "pmos", SIZES["xpadp"], PAD_X, P_BOTTOM)
    right = pad_p.right + 0.9

    # tie the substrate and the well along the rails
    for rail in (VSS_RAIL, VDD_RAIL):
        box(top, "Metal1", 0.0, rail[0], right, rail[1])
    ptap(top, 0.3, VSS_RAIL[0] + 0.15, right - 0.3, VSS_RAIL[1] - 0.15)
    well = (inv_p.left - 0.31, pad_p.right + 0.31)
    ntap(top, well[0] + 0.3, VDD_RAIL[0] + 0.15, well[1] - 0.3, VDD_RAIL[1] - 0.15)
    box(top, "NWell", well[0], P_BOTTOM - 0.31, well[1], VDD_RAIL[1] + 0.1)

    # merge the PMOS implants, whose gaps are below the 0.31 um pSD space
    box(top, "pSD", inv_p.left - 0.18, P_BOTTOM - 0.3, pad_p.right + 0.18, P_TOP + 0.3)

    # join the inverter's drains between the rows, its sources to the rails
    extend_column(top, inv_n, 0, VSS_RAIL[1])
    extend_column(top, inv_p, 0, VDD_RAIL[0])
    extend_column(top, inv_n, 1, P_BOTTOM)
    gate_x, gate_w = inv_n.gates[0]
    box(top, "GatPoly", gate_x - gate_w / 2, N_TOP, gate_x + gate_w / 2, P_BOTTOM)
    sel_pad = side_pad(top, inv_n, PAD_Y)

    # join each gate's NMOS columns on to its PMOS, so out and the input meet without wiring
    for n in (div_n, pad_n):
        for index in (0, 1):
            extend_column(top, n, index, P_BOTTOM)

    # run out over both PMOS drains and each input bar over its sources
    for device in (div_p, pad_p):
        for index in (1, 3):
            column_via(top, device, index, OUT_Y)
        for index in (0, 2, 4):
            column_via(top, device, index, SOURCE_Y)
        hwire(top, "Metal2", device.columns[0] - 0.15, device.columns[4] + 0.15, SOURCE_Y)
    out_x = right - 0.3
    hwire(top, "Metal2", div_p.columns[1] - 0.15, out_x, OUT_Y)
    via(top, out_x, OUT_Y, "Metal2", "Metal4")

    # strap the gates, PMOS above and NMOS below
    div_p_gate = gate_strap(top, div_p, "top")
    pad_p_gate = gate_strap(top, pad_p, "top")
    div_n_gate = gate_strap(top, div_n, "bottom")
    pad_n_gate = gate_strap(top, pad_n, "bottom")

    # route selb as the inner loop from the inverter's drain to the pad PMOS and div NMOS
    column_via(top, inv_n, 1, PAD_Y)
    hwire(top, "Metal2", SELB_X - 0.1, inv_n.columns[1] + 0.15, PAD_Y)
    vwire(top, "Metal2", SELB_X, SELB_LOW - 0.1, SELB_HIGH + 0.1, 0.2)
    via(top, pad_p_gate, SELB_HIGH, "Metal1", "Metal2", strap=True)
    hwire(top, "Metal2", SELB_X - 0.1, pad_p_gate, SELB_HIGH, 0.2)
    via(top, div_n_gate, SELB_LOW, "Metal1", "Metal2", strap=True)
    hwire(top, "Metal2", SELB_X - 0.1, div_n_gate, SELB_LOW, 0.2)

    # route sel as the outer loop from the inverter's gate to the div PMOS and pad NMOS
    hwire(top, "Metal1", SEL_X, sel_pad, PAD_Y, 0.22)
    via(top, SEL_X, PAD_Y, "Metal1", "Metal2")
    vwire(top, "Metal2", SEL_X, SEL_LOW - 0.1, SEL_HIGH + 0.1, 0.2)
    vwire(top, "Metal1", div_p_gate, SELB_HIGH, SEL_HIGH, 0.2)
    via(top, div_p_gate, SEL_HIGH, "Metal1", "Metal2")
    hwire(top, "Metal2", SEL_X - 0.1, div_p_gate, SEL_HIGH, 0.2)
    vwire(top, "Metal1", pad_n_gate, SEL_LOW, SELB_LOW, 0.2)
    via(top, pad_n_gate, SEL_LOW, "Metal1", "Metal2")
    hwire(top, "Metal2", SEL_X - 0.1, pad_n_gate, SEL_LOW, 0.2)

    # label the ports in the schematic's order, out at the right edge on Metal4
    pins = {
        "div": ("Metal2", div_p.columns[0], SOURCE_Y - 0.15, div_p.columns[4], SOURCE_Y + 0.15),
        "pad": ("Metal2", pad_p.columns[0], SOURCE_Y - 0.15, pad_p.columns[4], SOURCE_Y + 0.15),
        "sel": ("Metal2", SEL_X - 0.1, P_BOTTOM, SEL_X + 0.1, P_TOP),
        "out": ("Metal4", right - 0.6, OUT_Y - 0.3, right, OUT_Y + 0.3),
        "vdda": ("Metal1", 0.0, VDD_RAIL[0], right, VDD_RAIL[1]),
        "vssa": ("Metal1", 0.0, VSS_RAIL[0], right, VSS_RAIL[1]),
    }
    for name in PORTS:
        metal, *corners = pins[name]
        label(top, metal, name, *corners)
    return top


def main():
    layout.technology_name = "sg13g2"
    print("input_mux: drawing the select inverter and both transmission gates", flush=True)
    top = draw()
    print(f"input_mux: out pin on Metal4 at y = {OUT_Y:.2f} um, right edge", flush=True)
    finish(top, GDS_PATH, PNG_PATH)


main()
