# Comparator array layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (LAYERS, Device, box, column_via, contacts, extend_column, finish, hwire, label,  # noqa: E402
                     layout, mos, ntap, ptap, snap, um, via, via_row, vwire)

# Device sizes as in the netlists, (w, l, ng) in um with w the total width, or (w, l)
CORE_LOW = {
    "xm1a": (8, 0.2, 2), "xm1b": (8, 0.2, 2), "xm2a": (8, 0.2, 2), "xm2b": (8, 0.2, 2),
    "xm3": (12, 0.32, 6), "xm4": (12.12, 0.32, 6),
    "xrnb": (0.5, 360), "xm5": (120, 1.5, 30),
    "xm6": (2, 0.13, 1), "xm6r": (1, 0.13, 1), "xm7r": (1, 0.5, 1), "xm7": (2, 0.5, 1),
    "xcc": (3, 3), "xm13": (1.75, 0.13, 1),
    "xi1p": (0.4, 0.13, 1), "xi1n": (0.7, 0.13, 1), "xi2p": (2, 0.13, 1), "xi2n": (1, 0.13, 1),
    "xi3p": (4, 0.13, 1), "xi3n": (2, 0.13, 1),
    "xm10": (0.5, 1, 1), "xm11": (1, 0.5, 1), "xm12": (1.5, 0.4, 1),
}
# Comparators 4 to 7
CORE_HIGH = dict(CORE_LOW)
GROUP_SIZES = [CORE_LOW] * 4 + [CORE_HIGH] * 4

MIRROR = {
    "xm1": (16, 1.5, 4), "xc1": (26, 26), "xm2": (4, 1.5, 1), "xm3": (0.15, 8, 1),
    "xm4": (1, 0.13, 1), "xm5": (0.5, 0.13, 1),
}

PORTS = (["cmp_in"] + [f"tap{k}" for k in range(8)] + [f"therm{k}" for k in range(8)]
         + ["nbias", "bias_ok", "vdda", "vssa"])

GDS_PATH = "build/gds/comparator_array.gds"
PNG_PATH = "doc/blocks/comparator_array.png"

# Core columns in um, from the core's left edge
CORE_WIDTH = 26.0
MIRROR_WIDTH = 28.6
SPACE = 0.3
MIRROR_GAP = 0.25
FINGER_GAP = 0.36
TAIL_ROWS = 3
TAIL_X = 4.0
STAGE_PITCH = 1.26
NARROW_PAD = (0.29, 0.5)

# Filter resistor: segment pitch of the serpentine, and its room left of the core
SEGMENT_PITCH = 0.7
RES_X = 0.3


def finger(*names):
    """Widest finger of the devices over the groups."""
    return max(size[name][0] / size[name][2] for size in GROUP_SIZES for name in names)


def active_width(length, fingers):
    """Diffusion width of an SG13_dev MOS PCell with one contact column per side and between fingers."""
    return fingers * (length + 0.38) + 0.30


# Rows from the bottom edge, on the tallest finger of either group
VSS_BUS = (0.0, 3.0)
NBIAS_Y = 3.6
RES_Y = 3.7
TAIL_Y = 4.6
TAIL_TOP = TAIL_Y + TAIL_ROWS * finger("xm5") + (TAIL_ROWS - 1) * FINGER_GAP
PAIR_TOP = TAIL_TOP + 1.14 + finger("xm1a", "xm1b", "xm2a", "xm2b")
CMP_IN_Y = PAIR_TOP - finger("xm1a", "xm1b", "xm2a", "xm2b") - 0.29
MIRROR_Y = PAIR_TOP + 0.9
D_LINE_Y = MIRROR_Y - 0.29
X_LINE_Y = D_LINE_Y - 0.06
PAD_Y = (PAIR_TOP + MIRROR_Y) / 2
GROUND_Y = PAIR_TOP - 2.9

# Rows of the bias mirror column, and the supply bus over both
NRAIL_Y = PAIR_TOP + 0.76
NROW_Y = NRAIL_Y + 0.34
WELL_Y = NROW_Y + 2.8
PROW_Y = WELL_Y + 4.0
VDD_LOW = PROW_Y + finger("xm6", "xm6r", "xm10", "xi1p", "xi2p", "xi3p") + 0.5
VDD_BUS = (VDD_LOW, VDD_LOW + 3.0)


def serpentine(length):
    """Even number of equal segments that fit under the supply bus, and their length."""
    room = VDD_BUS[0] - 0.7 - RES_Y
    count = int(-(-length // room))
    count += count % 2
    return count, snap(length / count)


def resistor_width():
    count = max(serpentine(size["xrnb"][1])[0] for size in GROUP_SIZES)
    return RES_X + count * SEGMENT_PITCH


# Ground bus figure: maximum sheet resistance in ohm per square at 27 C and its
# temperature coefficient, from the kit's process specification
SHEET = {"Metal1": (0.135, 3400e-6), "Metal2": (0.103, 3500e-6), "Metal4": (0.103, 3500e-6),
         "Metal5": (0.103, 3500e-6)}
HOT = 105.0

# Every tail is a whole number of the bias diode's 4 um fingers at 5 uA each
UNIT_WIDTH = 4.0
UNIT_CURRENT = 5e-6
TAIL_RETURN = sum(size["xm5"][0] / UNIT_WIDTH * UNIT_CURRENT for size in GROUP_SIZES)

def gate_strap(cell, devices, side="top", extend=()):
    """Poly bar across the fingers of the devices beyond their active, contacts and a Metal1 strap.

    Returns the strap's x span and centre line. The strap clears the contact
    columns by 0.18 um, so a Via1 can sit anywhere on it.
    """
    devices = devices if isinstance(devices, list) else [devices]
    device = devices[0]
    fingers = [gate for d in devices for gate in d.gates]
    x1 = min(x - w / 2 for x, w in fingers)
    x2 = max(x + w / 2 for x, w in fingers)
    for x in extend:
        x1, x2 = min(x1, x - 0.15), max(x2, x + 0.15)
    if x2 - x1 < 0.36:
        middle = (x1 + x2) / 2
        x1, x2 = middle - 0.18, middle + 0.18
    if side == "top":
        y = device.top + 0.29
    else:
        y = device.bottom - 0.29
    box(cell, "GatPoly", x1, y - 0.17, x2, y + 0.17)

    # Long, narrow PCells end their gate 0.105 um past the active, short of the bar.
    for d in devices:
        for x, w in d.gates:
            box(cell, "GatPoly", x - w / 2, y, x + w / 2, d.top if side == "top" else d.bottom)
    count = max(1, int((x2 - x1 - 0.14 + 0.18) // 0.34))
    span = count * 0.16 + (count - 1) * 0.18
    start = snap((x1 + x2) / 2 - span / 2)
    for k in range(count):
        left = start + k * 0.34
        box(cell, "Cont", left, y - 0.08, left + 0.16, y + 0.08)
    box(cell, "Metal1", min(start - 0.05, x1), y - 0.11, max(start + span + 0.05, x2), y + 0.11)
    return x1, x2, y


def bar(cell, taps, y, reach=(), width=0.3):
    """Metal2 bar at y over the given (device, column) taps, reaching out to the x in reach."""
    xs = [column_via(cell, device, index, y) for device, index in taps] + list(reach)
    hwire(cell, "Metal2", min(xs) - 0.15, max(xs) + 0.15, y, width)
    return xs


def bus_island(cell, x1, x2):
    box(cell, "Metal3", x1, VSS_BUS[0] + 0.6, x2, VSS_BUS[1] - 0.6)
    via_row(cell, "Via2", x1, x2, VSS_BUS[0] + 1.0)
    via_row(cell, "Via3", x1, x2, VSS_BUS[1] - 1.0)


def poly_bar(cell, devices, y, contacts=()):
    """Thin poly bar at y across the devices' fingers, contacted only at the x in contacts.

    Leaving Metal1 off the rest of the bar lets other nets cross it on Metal1,
    and the thin bar keeps its own capacitance down.
    """
    fingers = [gate for d in devices for gate in d.gates]
    x1 = min([x - w / 2 for x, w in fingers] + [x - 0.15 for x in contacts])
    x2 = max([x + w / 2 for x, w in fingers] + [x + 0.15 for x in contacts])
    box(cell, "GatPoly", x1, y - 0.08, x2, y + 0.08)
    for d in devices:
        edge = d.top if d.top < y else d.bottom
        for x, w in d.gates:
            box(cell, "GatPoly", x - w / 2, y, x + w / 2, edge)
    # widen each contact's pad on to a gate it would leave a notch beside
    for x in contacts:
        x = snap(x)
        left, right = x - 0.15, x + 0.15
        for gate, width in fingers:
            if 0 < gate - width / 2 - right < 0.18:
                right = gate - width / 2
            if 0 < left - gate - width / 2 < 0.18:
                left = gate + width / 2
        box(cell, "GatPoly", left, y - 0.15, right, y + 0.15)
        box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box(cell, "Metal1", x - 0.13, y - 0.11, x + 0.13, y + 0.11)
    return x1, x2, y


def side_pad(cell, device, y):
    """Contacted poly pad left of a single gate, beyond the active at y."""
    x, w = device.gates[0]
    edge = device.top if device.top < y else device.bottom
    contact = device.left - 0.05
    box(cell, "GatPoly", x - w / 2, y, x + w / 2, edge)
    box(cell, "GatPoly", device.left - 0.23, y - 0.17, x + w / 2, y + 0.17)
    box(cell, "Cont", contact - 0.08, y - 0.08, contact + 0.08, y + 0.08)
    box(cell, "Metal1", contact - 0.13, y - 0.11, contact + 0.13, y + 0.11)
    return contact


def jumper(cell, x1, y1, x2, y2, width=0.16):
    """Metal1 link from a column end at (x1, y1) to another at (x2, y2), jogging at mid height."""
    middle = (y1 + y2) / 2
    box(cell, "Metal1", x1 - width / 2, y1, x1 + width / 2, middle + width / 2)
    box(cell, "Metal1", min(x1, x2) - width / 2, middle - width / 2, max(x1, x2) + width / 2, middle + width / 2)
    box(cell, "Metal1", x2 - width / 2, middle - width / 2, x2 + width / 2, y2)


def draw_core(cell, size, nbl_x):
    """Core of one comparator and its driving-current block, right of its filter resistor."""
    P = CORE_WIDTH

    # tail sink
    # The fingers are split into rows whose poly and contact columns run on through
    # the gaps, so that every finger keeps the 4 um unit of the bias diode.
    tail = size["xm5"]
    rows = [mos(cell, "nmos", tail, TAIL_X, TAIL_Y, tail[2] // TAIL_ROWS)]
    for k in range(1, TAIL_ROWS):
        rows.append(mos(cell, "nmos", tail, TAIL_X, rows[-1].top + FINGER_GAP, tail[2] // TAIL_ROWS))
    t1, top_row = rows[0], rows[-1]
    for x, w in t1.gates:
        box(cell, "GatPoly", x - w / 2, t1.top, x + w / 2, top_row.bottom)
    for index, x in enumerate(t1.columns):
        box(cell, "Metal1", x - 0.08, t1.top, x + 0.08, top_row.bottom)
        if index % 2 == 0:
            box(cell, "Metal1", x - 0.15, VSS_BUS[1] - 0.5, x + 0.15, t1.bottom)
            extend_column(cell, t1, index, VSS_BUS[1] - 0.5)
    drain_y = top_row.top - 0.3
    bar(cell, [(top_row, i) for i in range(1, len(top_row.columns), 2)], drain_y)
    nbl = poly_bar(cell, [top_row], top_row.top + 0.29, contacts=[3.2])

    # centre the pair on a grounded tail column, so the tap line runs over ground
    centre = t1.columns[2]
    tail_tracks = (t1.columns[1], t1.columns[3])

    # join the ground bus layers beside the tap line
    for x1, x2 in ((0.3, centre - 0.6), (centre + 0.6, P - 0.3)):
        bus_island(cell, x1, x2)

    # tie the substrate at both sides
    for x1 in (1.6, P - 1.4):
        ptap(cell, x1, VSS_BUS[1] + 0.3, x1 + 0.5, PAIR_TOP - 0.36)
        box(cell, "Metal1", x1, VSS_BUS[1] - 0.5, x1 + 0.5, PAIR_TOP)

    # filtered bias from the resistor's far end
    via(cell, nbl_x, RES_Y - 0.28, "Metal1", "Metal3")
    vwire(cell, "Metal3", nbl_x, RES_Y - 0.28, nbl[2], 0.3)
    hwire(cell, "Metal3", nbl_x - 0.15, 3.35, nbl[2], 0.3)
    via(cell, 3.2, nbl[2], "Metal1", "Metal3")
    box(cell, "Metal1", 3.0, nbl[2] - 0.15, 3.4, nbl[2] + 0.15)

    # place the pair ABBA between dummies, every gate strapped below it
    pair = size["xm1a"]
    dummy_size = (pair[0] / pair[2], pair[1], 1)
    names = ("dummy", "xm1a", "xm2a", "xm2b", "xm1b", "dummy")
    widths = [active_width(dummy_size[1], 1) if name == "dummy" else active_width(size[name][1], size[name][2])
              for name in names]
    x = centre - (sum(widths) + SPACE * (len(names) - 1)) / 2
    pair_y = PAIR_TOP - pair[0] / pair[2]
    row = []
    for name in names:
        device = mos(cell, "nmos", dummy_size if name == "dummy" else size[name], x, pair_y)
        row.append(device)
        x = device.right + SPACE
    left_dummy, m1a, m2a, m2b, m1b, right_dummy = row
    fingers = [m1a, m2a, m2b, m1b]
    tap = gate_strap(cell, [m2a, m2b], "bottom")
    via(cell, centre, tap[2], "Metal1", "Metal3", strap=True)
    vwire(cell, "Metal3", centre, VSS_BUS[0], tap[2], 0.3)
    for m in (m1a, m1b):
        strap = gate_strap(cell, m, "bottom")
        via(cell, (strap[0] + strap[1]) / 2, strap[2], "Metal1", "Metal4", strap=True)

    # ground the dummies, the left one to its tie and the right one into a tail source column
    for device in (left_dummy, right_dummy):
        strap = gate_strap(cell, device, "bottom")
        box(cell, "Metal1", device.columns[0] - 0.08, strap[2] - 0.11, device.columns[-1] + 0.08, device.bottom + 0.3)
    hwire(cell, "Metal1", 1.6, left_dummy.columns[-1], CMP_IN_Y, 0.22)
    ground_x = min(top_row.columns[::2], key=lambda x: abs(x - right_dummy.columns[-1]))
    jumper(cell, right_dummy.columns[-1], CMP_IN_Y, ground_x, top_row.top - 0.1)

    # bring the tail up on short Metal2 risers
    tail_y = pair_y + 0.45
    for x in tail_tracks:
        vwire(cell, "Metal2", x, drain_y - 0.15, tail_y + 0.15)

    # mirror load: dummy, AA, BB, BB, AA, dummy (A is xm3, B is xm4)
    # Every device is drawn as four fingers whatever its ng, to keep the row short.
    # Each instance is two fingers about a shared drain. The two B instances also
    # share their middle source column and the dummies share the end ones, which
    # PCells of equal finger width can do by overlapping one column.
    w3, l3, _ = size["xm3"]
    w4, l4, _ = size["xm4"]
    kinds = {"A": (w3 / 2, l3, 2), "B": (w4 / 2, l4, 2), "D": (w3 / 4, l3, 1)}
    pattern = "DABBAD"
    overlap = 2 * 0.07 + 0.16
    steps = [active_width(kinds[name][1], kinds[name][2]) for name in pattern]
    joins = [-overlap if a == b or "D" in (a, b) else MIRROR_GAP for a, b in zip(pattern, pattern[1:])]
    x = centre - (sum(steps) + sum(joins)) / 2
    mirror = []
    for k, name in enumerate(pattern):
        device = mos(cell, "pmos", kinds[name], x, MIRROR_Y)
        mirror.append(device)
        if k < len(joins):
            x = device.right + joins[k]
    dummy_l, aa_l, bb_l, bb_r, aa_r, dummy_r = mirror
    loads = mirror[1:-1]
    sources = [dummy_l.columns[0], dummy_r.columns[-1]] + [d.columns[i] for d in loads for i in (0, 2)]
    for x in sorted(set(round(x, 3) for x in sources)):
        box(cell, "Metal1", x - 0.08, MIRROR_Y, x + 0.08, VDD_BUS[0] + 0.3)
    for device in (dummy_l, dummy_r):
        strap = gate_strap(cell, device, "top")
        box(cell, "Metal1", device.columns[0] - 0.08, device.top, device.columns[-1] + 0.08, strap[2] + 0.11)

    # d: the mirror's gate bar below it, joined to both d drains of the pair and of the mirror
    d_left, d_right = aa_l.columns[1], aa_r.columns[1]
    poly_bar(cell, loads, D_LINE_Y, contacts=[d_left, d_right])
    for pair_device, load in ((m1a, aa_l), (m1b, aa_r)):
        xs = (pair_device.columns[1], load.columns[1])
        box(cell, "Metal1", min(xs) - 0.08, PAIR_TOP - 0.1, max(xs) + 0.08, MIRROR_Y + 0.1)

    # x: Metal1 from the pair's x drains over the gate bar into the mirror's x drains
    left_x, right_x = m2a.columns[1], m2b.columns[1]
    for pair_x, load in ((left_x, bb_l), (right_x, bb_r)):
        jumper(cell, pair_x, PAIR_TOP - 0.1, load.columns[1], MIRROR_Y + 0.1)

    # block: diode xm11 and follower xm12 beside the pair, trickle xm10 beside the mirror
    # The extra 0.3 um keeps the follower's x column clear of the end of the d line.
    n_x = right_dummy.right + SPACE + 0.3
    m11 = mos(cell, "nmos", size["xm11"], n_x, PAIR_TOP - size["xm11"][0])
    m12 = mos(cell, "nmos", size["xm12"], m11.right + SPACE, PAIR_TOP - size["xm12"][0])
    m10 = mos(cell, "pmos", size["xm10"], dummy_r.right + SPACE, MIRROR_Y)
    m6r = mos(cell, "pmos", size["xm6r"], m10.right + SPACE, MIRROR_Y)
    for device, index in ((m10, 1), (m6r, 0)):
        extend_column(cell, device, index, VDD_BUS[0] + 0.3)

    # d on to the block and the replica's gate, along one Metal1 line under the well
    gate_strap(cell, m10, "bottom")
    replica_gate = m6r.gates[0][0]
    poly_bar(cell, [m6r], D_LINE_Y, contacts=[replica_gate])
    hwire(cell, "Metal1", d_right, replica_gate + 0.13, D_LINE_Y, 0.22)
    for device, index in ((m11, 1), (m12, 0)):
        extend_column(cell, device, index, D_LINE_Y + 0.11)

    # v: diode xm11 on the block's gate bar, trickle drain over the d line on Metal2
    v_bar = poly_bar(cell, [m11, m12], m12.bottom - 0.29, contacts=[m11.columns[0]])
    extend_column(cell, m11, 0, v_bar[2])
    v_low = PAIR_TOP - 0.15
    column_via(cell, m10, 0, (m10.bottom + m10.top) / 2)
    column_via(cell, m11, 0, v_low)
    vwire(cell, "Metal2", m10.columns[0], v_low - 0.15, (m10.bottom + m10.top) / 2 + 0.15, 0.2)
    hwire(cell, "Metal2", m10.columns[0] - 0.1, m11.columns[0] + 0.15, v_low)

    # x on Metal3 from the pair's drains to the follower's source
    link_y = PAIR_TOP - 0.8
    for device in (m2a, m2b, m12):
        column_via(cell, device, 1, link_y)
        via(cell, device.columns[1], link_y, "Metal2", "Metal3")
        box(cell, "Metal2", device.columns[1] - 0.2, link_y - 0.2, device.columns[1] + 0.2, link_y + 0.2)
    hwire(cell, "Metal3", left_x - 0.15, m12.columns[1] + 0.15, link_y, 0.2)

    # limit xm13 under the follower, its drain straight below the follower's source
    # Fix the limit's bottom edge, not its top, so that it keeps clear of its gate bar below.
    limit_size = size["xm13"]
    limit = mos(cell, "pmos", limit_size, m12.columns[1] - active_width(limit_size[1], 1) + 0.15,
                m12.bottom - 2.5)
    tie = (limit.right + 0.48, limit.right + 0.98)
    ntap(cell, tie[0], limit.bottom + 0.3, tie[1], limit.top - 0.3)
    box(cell, "Metal1", limit.columns[1] - 0.08, limit.top - 0.5, tie[1], limit.top - 0.3)
    box(cell, "NWell", limit.left - 0.31, limit.bottom - 0.31, tie[1] + 0.24, limit.top + 0.31)
    box(cell, "Metal1", m12.columns[1] - 0.08, limit.top - 0.1, m12.columns[1] + 0.08, X_LINE_Y + 0.11)

    # tail bar over the pair's sources, limit's source straight down into a sink drain column
    bar(cell, [(m, i) for m in fingers for i in (0, 2)], tail_y, reach=tail_tracks)
    drain_x = min(top_row.columns[1::2], key=lambda x: abs(x - limit.columns[0]))
    jumper(cell, limit.columns[0], limit.bottom + 0.1, drain_x, top_row.top - 0.1)

    # second stage: xm6 over xm7, drains joined across, sink and replica sink on one gate bar
    m7 = mos(cell, "nmos", size["xm7"], tie[1] + 0.24 + 0.31 + 0.05, PAIR_TOP - size["xm7"][0])
    m6 = mos(cell, "pmos", size["xm6"], m7.columns[0] - active_width(size["xm6"][1], 1) + 0.15, MIRROR_Y)
    if m6.left < m6r.right + SPACE:
        raise ValueError("second stage overlaps the replica")
    m7r = mos(cell, "nmos", size["xm7r"], m7.right + SPACE, PAIR_TOP - size["xm7r"][0])
    extend_column(cell, m6, 0, VDD_BUS[0] + 0.3)
    y_x = m7.columns[0]
    box(cell, "Metal1", y_x - 0.08, PAIR_TOP - 0.1, y_x + 0.08, MIRROR_Y + 0.1)
    g7_bar = poly_bar(cell, [m7, m7r], m7.bottom - 0.29, contacts=[m7r.columns[1]])
    extend_column(cell, m7r, 1, g7_bar[2])
    for device, index in ((m7, 1), (m7r, 0)):
        extend_column(cell, device, index, GROUND_Y)

    # x on to the second stage's gate, y down to the limit's gate
    x_pad = side_pad(cell, m6, X_LINE_Y)
    hwire(cell, "Metal1", m12.columns[1] - 0.08, x_pad, X_LINE_Y, 0.22)
    limit_gate_y = nbl[2] + 0.53
    limit_gate = limit.gates[0][0]
    poly_bar(cell, [limit], limit_gate_y, contacts=[limit_gate + 0.2])
    extend_column(cell, m7, 0, limit_gate_y)
    hwire(cell, "Metal1", limit_gate + 0.07, y_x + 0.08, limit_gate_y, 0.22)

    # output buffer, NMOS under PMOS with one gate each, chained on Metal1 between the rows
    x = m7r.right + 0.45
    drive = y_x
    stages = []
    for n_name, p_name in (("xi1n", "xi1p"), ("xi2n", "xi2p"), ("xi3n", "xi3p")):
        n = mos(cell, "nmos", size[n_name], x, PAIR_TOP - size[n_name][0])
        p = mos(cell, "pmos", size[p_name], x, MIRROR_Y)
        gate_x, gate_w = n.gates[0]
        box(cell, "GatPoly", gate_x - gate_w / 2, n.top, gate_x + gate_w / 2, p.bottom)
        pad = side_pad(cell, p, PAD_Y)
        hwire(cell, "Metal1", drive - 0.08, pad, PAD_Y, 0.22)
        box(cell, "Metal1", n.columns[1] - 0.08, PAIR_TOP - 0.1, n.columns[1] + 0.08, MIRROR_Y + 0.1)
        extend_column(cell, n, 0, GROUND_Y)
        extend_column(cell, p, 0, VDD_BUS[0] + 0.3)
        drive = n.columns[1]
        stages.append(p)
        x += STAGE_PITCH
    last = stages[-1]
    therm_x = last.columns[1]
    via(cell, therm_x, (last.bottom + last.top) / 2, "Metal1", "Metal3", pad=NARROW_PAD)
    vwire(cell, "Metal3", therm_x, (last.bottom + last.top) / 2, VDD_BUS[1], 0.2)
    hwire(cell, "Metal1", m7.columns[1] - 0.08, P - 1.4, GROUND_Y, 0.28)
    box(cell, "pSD", m10.left - 0.18, MIRROR_Y - 0.3, last.right + 0.18, last.top + 0.3)
    if last.right + 0.31 + 0.24 > P - 1.4:
        raise ValueError("buffer runs into the right tie")

    # PMOS well
    box(cell, "NWell", dummy_l.left - 0.31, MIRROR_Y - 0.31, last.right + 0.31, VDD_BUS[1])

    # coupling capacitor over the block and the second stage
    # The top plate sits straight above its landing on the x link, and the bottom
    # plate on Metal5 covers the replica's drain and reaches over to the sink diode.
    cap_w, cap_l = size["xcc"]
    landing = m12.columns[1]
    cx, cy = landing - cap_w / 2, snap(link_y + 0.31 + 0.6 + 0.6)
    Device(cell, "cmim", cx, cy, w=f"{cap_w}u", l=f"{cap_l}u")
    via(cell, landing, link_y, "Metal3", "TopMetal1")
    box(cell, "TopMetal1", landing - 0.82, link_y - 0.82, landing + 0.82, cy + 0.5)
    replica_drain = (m6r.columns[1], (m6r.bottom + m6r.top) / 2)
    diode = (m7r.columns[1], PAIR_TOP - 0.5)
    for gx, gy in (replica_drain, diode):
        via(cell, gx, gy, "Metal1", "Metal5")
    gx, gy = diode
    box(cell, "Metal5", gx - 0.31, gy - 0.31, gx + 0.31, cy)
    box(cell, "Metal5", cx + cap_w, cy - 0.6, gx + 0.31, cy)
    return {"tap": centre, "therm": therm_x, "tail": (t1.left + t1.right) / 2}


def draw_comparator(cell, size):
    """One comparator slice: the tail's filter resistor as a serpentine, then the core."""
    # filter resistor
    # The PCell takes SegmentSpacing as the pitch of its segments, not the gap between them.
    count, length = serpentine(size["xrnb"][1])
    Device(cell, "rppd", RES_X, RES_Y, w=f"{size['xrnb'][0]}u", l=f"{length}u",
           NumberOfSegments=count, SegmentSpacing=f"{SEGMENT_PITCH}u", SegmentConnection="Serial")
    core_x = resistor_width() - 0.8
    foot = RES_X + size["xrnb"][0] / 2
    far = RES_X + (count - 1) * SEGMENT_PITCH + size["xrnb"][0] / 2

    # NBIAS at the first segment's foot
    via(cell, foot, RES_Y - 0.28, "Metal1", "Metal4")

    core = layout.create_cell(cell.name + "_core")
    points = draw_core(core, size, far - core_x)
    cell.insert(db.CellInstArray(core.cell_index(), db.Trans(um(core_x), 0)))

    # join the ground bus layers under the resistor
    bus_island(cell, 0.3, core_x)
    return {name: x + core_x for name, x in points.items()}


def draw_rails(cell, x1, x2):
    """Ground and supply buses with their ties, NBIAS and CMP_IN lines, from x1 to x2."""
    for metal in ("Metal1", "Metal2"):
        box(cell, metal, x1, VSS_BUS[0], x2, VSS_BUS[1])
        box(cell, metal, x1, VDD_BUS[0], x2, VDD_BUS[1])
    for metal in ("Metal4", "Metal5"):
        box(cell, metal, x1, VSS_BUS[0], x2, VSS_BUS[1])
    via_row(cell, "Via4", x1, x2, VSS_BUS[1] - 0.6)
    ptap(cell, x1 + 0.3, 1.0, x2 - 0.3, 2.0)
    ntap(cell, x1 + 0.3, VDD_BUS[0] + 1.0, x2 - 0.3, VDD_BUS[1] - 1.0)
    box(cell, "NWell", x1, VDD_BUS[0], x2, VDD_BUS[1])
    for y in (VSS_BUS[0] + 0.3, VSS_BUS[1] - 0.3, VDD_BUS[0] + 0.3, VDD_BUS[1] - 0.3):
        via_row(cell, "Via1", x1, x2, y)
    hwire(cell, "Metal4", x1, x2, NBIAS_Y, 0.6)
    hwire(cell, "Metal4", x1, x2, CMP_IN_Y, 0.6)


def draw_mirror(cell, size):
    """Bias mirror column: diode, replica sink and flag, under the NBIAS decoupling."""
    M = MIRROR_WIDTH
    middle = M / 2

    # join the ground bus layers clear of the ground tab
    bus_island(cell, 0.3, 2.9)
    bus_island(cell, 5.7, M - 0.3)

    # tie the substrate at both sides
    for x1 in (0.6, M - 1.1):
        ptap(cell, x1, VSS_BUS[1] + 0.3, x1 + 0.5, NRAIL_Y - 0.36)
        box(cell, "Metal1", x1, VSS_BUS[1] - 0.5, x1 + 0.5, NRAIL_Y + 0.14)
    box(cell, "Metal1", 0.6, NRAIL_Y - 0.14, M - 0.6, NRAIL_Y + 0.14)

    # diode and replica sink, level with the tails
    diode = mos(cell, "nmos", size["xm1"], middle - 2.91, TAIL_Y)
    replica = mos(cell, "nmos", size["xm2"], diode.right + SPACE, TAIL_Y)
    for device, indexes in ((diode, range(0, len(diode.columns), 2)), (replica, [0])):
        for index in indexes:
            x = device.columns[index]
            box(cell, "Metal1", x - 0.15, VSS_BUS[1] - 0.5, x + 0.15, device.bottom)
            extend_column(cell, device, index, VSS_BUS[1] - 0.5)
    drain_y = diode.top - 0.6
    bar(cell, [(diode, i) for i in range(1, len(diode.columns), 2)], drain_y)
    gate = gate_strap(cell, [diode, replica], "top")
    nbias_x = diode.columns[1] + 0.69
    via(cell, nbias_x, gate[2], "Metal1", "Metal3", strap=True)
    via(cell, nbias_x, drain_y, "Metal2", "Metal3")
    vwire(cell, "Metal3", nbias_x, NBIAS_Y, gate[2], 0.3)
    via(cell, nbias_x, NBIAS_Y, "Metal3", "Metal4")

    # pull-up and flag inverter
    okb_x = replica.columns[1]
    pull_up = mos(cell, "pmos", size["xm3"], 3.0, PROW_Y)
    n = mos(cell, "nmos", size["xm5"], replica.right + 1.5, NROW_Y)
    p = mos(cell, "pmos", size["xm4"], replica.right + 1.5, PROW_Y)
    extend_column(cell, n, 0, NRAIL_Y)
    extend_column(cell, p, 0, VDD_BUS[0] + 0.3)
    extend_column(cell, pull_up, 0, VDD_BUS[0] + 0.3)
    n_gate = gate_strap(cell, n, "top", extend=[okb_x])
    p_gate = gate_strap(cell, p, "bottom")
    vwire(cell, "Metal1", n.gates[0][0], n_gate[2], p_gate[2], 0.16)
    okb_low = (replica.bottom + replica.top) / 2
    okb_high = PROW_Y + 0.9
    via(cell, okb_x, okb_low, "Metal1", "Metal3")
    via(cell, okb_x, n_gate[2], "Metal1", "Metal3", strap=True)
    vwire(cell, "Metal3", okb_x, okb_low, okb_high + 0.15, 0.3)
    extend_column(cell, pull_up, 1, okb_high + 0.15)
    via(cell, pull_up.columns[1], okb_high, "Metal1", "Metal3")
    hwire(cell, "Metal3", pull_up.columns[1] - 0.15, okb_x + 0.15, okb_high)
    flag_x = n.columns[1]
    for device in (n, p):
        via(cell, flag_x, (device.bottom + device.top) / 2, "Metal1", "Metal3")
    vwire(cell, "Metal3", flag_x, (n.bottom + n.top) / 2, VDD_BUS[1], 0.3)

    # ground the pull-up's gate through the decoupling's bottom plate
    pull_gate = gate_strap(cell, pull_up, "bottom")
    via(cell, pull_gate[0] + 0.5, pull_gate[2], "Metal1", "Metal5", strap=True)

    # PMOS well
    box(cell, "NWell", 0.6 + 0.74, WELL_Y, M - 1.34, VDD_BUS[1])

    # NBIAS decoupling over the column
    cap_w, cap_l = size["xc1"]
    cap_x, cap_y = middle - cap_w / 2, 5.6
    Device(cell, "cmim", cap_x, cap_y, w=f"{cap_w}u", l=f"{cap_l}u")
    box(cell, "TopMetal1", middle - 0.82, NBIAS_Y - 0.82, middle + 0.82, cap_y + 1.0)
    via(cell, middle, NBIAS_Y, "Metal4", "TopMetal1")
    ground_tab = cap_x + 3.0
    box(cell, "Metal5", ground_tab - 1.0, VSS_BUS[0] + 0.3, ground_tab + 1.0, cap_y)
    for x in (ground_tab - 0.7, ground_tab, ground_tab + 0.7):
        via(cell, x, VSS_BUS[0] + 1.2, "Metal2", "Metal5")
    return {"bias_ok": flag_x, "diode": (diode.left + diode.right) / 2}


def slice_origins():
    """Left edges of the eight slices and of the mirror column: 4 | mirror | 4."""
    pitch = resistor_width() - 0.8 + CORE_WIDTH
    origins = [k * pitch for k in range(4)]
    mirror_x = 4 * pitch
    origins += [mirror_x + MIRROR_WIDTH + k * pitch for k in range(4)]
    return origins, mirror_x, pitch


def assemble():
    top = layout.create_cell("comparator_array")
    origins, mirror_x, pitch = slice_origins()
    width = origins[-1] + pitch

    # draw each group's slice once
    slices = {}
    access = []
    for k, size in enumerate(GROUP_SIZES):
        key = id(size)
        if key not in slices:
            cell = layout.create_cell(f"comparator_slice_{len(slices)}")
            slices[key] = (cell, draw_comparator(cell, size))
        cell, points = slices[key]
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(origins[k]), 0)))
        access.append({name: origins[k] + x for name, x in points.items()})
    bias = layout.create_cell("bias_mirror")
    bias_points = draw_mirror(bias, MIRROR)
    top.insert(db.CellInstArray(bias.cell_index(), db.Trans(um(mirror_x), 0)))
    draw_rails(top, 0.0, width)

    # label the ports in the schematic's order
    centre = mirror_x + bias_points["diode"]
    pins = {
        "cmp_in": ("Metal4", 0.0, CMP_IN_Y - 0.3, 1.0, CMP_IN_Y + 0.3),
        "nbias": ("Metal4", centre - 2.5, NBIAS_Y - 0.3, centre - 1.5, NBIAS_Y + 0.3),
        "vdda": ("Metal2", centre - 0.5, VDD_BUS[1] - 1.0, centre + 0.5, VDD_BUS[1]),
        "vssa": ("Metal2", centre - 0.5, VSS_BUS[0], centre + 0.5, VSS_BUS[0] + 1.0),
    }
    x = mirror_x + bias_points["bias_ok"]
    pins["bias_ok"] = ("Metal3", x - 0.15, VDD_BUS[1] - 0.6, x + 0.15, VDD_BUS[1])
    for k, point in enumerate(access):
        x = point["tap"]
        pins[f"tap{k}"] = ("Metal3", x - 0.15, VSS_BUS[0], x + 0.15, VSS_BUS[0] + 0.6)
        x = point["therm"]
        pins[f"therm{k}"] = ("Metal3", x - 0.15, VDD_BUS[1] - 0.6, x + 0.15, VDD_BUS[1])
    for name in PORTS:
        metal, *corners = pins[name]
        label(top, metal, name, *corners)
    return top, [point["tail"] for point in access], centre


def ground_drop(tails, diode):
    """Largest bus drop from the bias diode's source to a tail's source, fed at the diode.

    Each slice returns an equal share of the tails' current at the middle of its tail sink.
    """
    height = VSS_BUS[1] - VSS_BUS[0]
    siemens_per_um = sum(height / (r * (1 + tc * (HOT - 27))) for r, tc in SHEET.values())
    share = TAIL_RETURN / len(tails)
    drops = []
    for far in tails:
        same_side = [x for x in tails if (x - diode) * (far - diode) > 0]
        drops.append(sum(share * min(abs(x - diode), abs(far - diode)) for x in same_side) / siemens_per_um)
    return max(drops), 1e3 / siemens_per_um


def main():
    layout.technology_name = "sg13g2"
    print("comparator_array: drawing eight slices and the bias mirror", flush=True)
    top, tails, diode = assemble()
    drop, milliohm = ground_drop(tails, diode)
    print(f"comparator_array: ground bus {milliohm:.1f} mohm/um at {HOT:.0f} C, {drop * 1e3:.2f} mV"
          f" from the diode to the farthest tail at {TAIL_RETURN * 1e3:.1f} mA")
    finish(top, GDS_PATH, PNG_PATH)


main()
