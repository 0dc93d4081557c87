# Threshold ladder layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Device, box, finish, hwire, label, layout, ptap, snap, via, vwire  # noqa: E402

# Device sizes as in the netlist, (w, l) in um
UNIT = (2.0, 3.59)           # rppd, 500 ohm, two in parallel for each segment
DECOUPLING = (32.0, 32.0)    # cap_cmim on tap1 to tap6, about 1.5 pF each
SEGMENTS = 7

PORTS = [f"tap{k}" for k in range(8)] + ["vssa"]

GDS_PATH = "build/gds/ladder.gds"
PNG_PATH = "doc/blocks/ladder.png"

# Resistor row: dummy, seg0a, seg0b, ..., seg6b, dummy
PITCH = 3.4
ROW_X = 8.5
ROW_Y = 103.2
HEAD = (0.13, 0.43)          # rppd PCell's contact head, beyond each end of the body
BAR = 2.0
TOP = ROW_Y + 6.0

# Capacitors: two columns of three on one Metal5 bottom plate, under the row
CAP_GAP = 1.2                # keeps neighbouring top plates 1.64 um apart (TM1.b)
ENCLOSURE = 0.6              # Metal5 around the MIM (MIM.c)
PLATE_X = (1.8, 1.8 + 2 * DECOUPLING[0] + CAP_GAP + 2 * ENCLOSURE)
PLATE_TOP = ROW_Y - 2.45
STACK_OFFSET = 0.96          # keeps the stack's Metal5 pad 0.65 um off the bottom plate

# Substrate tie under the plate's top margin
TIE_Y = (ROW_Y - 3.2, ROW_Y - 2.5)

# Cap column and row of each tap, chosen so that no cap track crosses another tap's line
CAPS = {1: (0, 2), 2: (0, 1), 3: (0, 0), 4: (1, 0), 5: (1, 1), 6: (1, 2)}

# Metal3 ohm per square and ohm per via cut, typical, from the kit's Magic extraction rules
METAL3_SHEET = 0.088
VIA_CUT = 9.0


def unit_x(index):
    return ROW_X + index * PITCH


def line_x(tap):
    """Centre of the gap between units 2k and 2k + 1, where the line of tap k runs."""
    return unit_x(2 * tap) + UNIT[0] + (PITCH - UNIT[0]) / 2


def via_field(cell, cut, x1, y1, x2, y2):
    """Cuts 0.5 um apart across and 0.41 um apart along, which keeps V1.b1 in a large array."""
    columns = int((x2 - x1 - 0.31) // 0.5) + 1
    rows = int((y2 - y1 - 0.31) // 0.41) + 1
    x0 = snap((x1 + x2) / 2 - (columns - 1) * 0.25)
    y0 = snap((y1 + y2) / 2 - (rows - 1) * 0.205)
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * 0.5, y0 + j * 0.41
            box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    return columns * rows


def head_bar(cell, tap):
    """Metal1 and Metal2 bar over the contact heads of the tap's units, beyond the row."""
    first, last = max(1, 2 * tap - 1), min(2 * SEGMENTS, 2 * tap + 2)
    x1, x2 = unit_x(first) + 0.02, unit_x(last) + UNIT[0] - 0.02
    if tap % 2 == 0:
        y1, y2 = ROW_Y + UNIT[1] + HEAD[0], ROW_Y + UNIT[1] + HEAD[0] + BAR
    else:
        y1, y2 = ROW_Y - HEAD[0] - BAR, ROW_Y - HEAD[0]
    box(cell, "Metal1", x1, y1, x2, y2)
    box(cell, "Metal2", x1, y1, x2, y2)
    cuts = via_field(cell, "Via1", x1, y1, x2, y2)
    return x1, y1, x2, y2, cuts


def draw():
    top = layout.create_cell("ladder")
    width, length = UNIT

    # place the units, current running up in even segments and down in odd ones
    for index in range(2 * SEGMENTS + 2):
        Device(top, "rppd", unit_x(index), ROW_Y, w=f"{width}u", l=f"{length}u")

    # join each tap's heads
    bars = {tap: head_bar(top, tap) for tap in range(SEGMENTS + 1)}

    # tie the substrate below the row
    last = 2 * SEGMENTS + 1
    ptap(top, unit_x(0) - 1.5, TIE_Y[0], unit_x(last) + width + 1.5, TIE_Y[1])

    # short each dummy's heads on its outer side and tie them down
    for index, link in ((0, unit_x(0) - 0.7), (last, unit_x(last) + width + 0.3)):
        x = unit_x(index)
        for y in (ROW_Y - HEAD[1], ROW_Y + length + HEAD[0]):
            box(top, "Metal1", min(link, x), y, max(link + 0.4, x + width), y + HEAD[1] - HEAD[0])
        box(top, "Metal1", link, TIE_Y[0], link + 0.4, ROW_Y + length + HEAD[1])

    # take tap0 straight up from its bar on wide Metal3
    x1, y1, x2, y2, cuts = bars[0]
    plate = (unit_x(1) - 0.2, y1, line_x(1) - 0.6, TOP)
    box(top, "Metal3", *plate)
    feeds = {0: (plate, cuts, via_field(top, "Via2", x1, y1, x2, y2))}

    # take tap7 up over the right dummy
    # The plate keeps off the last segment's bodies, so that no working unit has metal
    # over its body, as metal there can shift a poly resistor.
    x1, y1, x2, y2, cuts = bars[SEGMENTS]
    right = unit_x(last) + width + 0.7
    box(top, "Metal2", x1, y1, right, y2)
    box(top, "Metal3", line_x(SEGMENTS - 1) + 0.6, y1, right, y2)
    plate = (unit_x(last - 1) + width + 0.2, y1, right, TOP)
    box(top, "Metal3", *plate)
    feeds[SEGMENTS] = (plate, cuts, via_field(top, "Via2", x1, y1, right, y2))

    # draw the decoupling caps on one bottom plate
    box(top, "Metal5", PLATE_X[0], 0, PLATE_X[1], PLATE_TOP)
    cap_w, cap_l = DECOUPLING
    for tap, (column, row) in CAPS.items():
        cx = PLATE_X[0] + ENCLOSURE + column * (cap_w + CAP_GAP)
        cy = ENCLOSURE + row * (cap_l + CAP_GAP)
        Device(top, "cmim", cx, cy, w=f"{cap_w}u", l=f"{cap_l}u")

        # bring the top plate out beside the bottom plate and down to Metal2
        x, y = line_x(tap), cy + cap_l / 2
        if column == 0:
            stack = PLATE_X[0] - STACK_OFFSET
            box(top, "TopMetal1", stack - 0.82, y - 0.82, cx + 1.0, y + 0.82)
        else:
            stack = PLATE_X[1] + STACK_OFFSET
            box(top, "TopMetal1", cx + cap_w - 1.0, y - 0.82, stack + 0.82, y + 0.82)
        via(top, stack, y, "Metal2", "TopMetal1")
        hwire(top, "Metal2", stack, x, y, 0.4)
        via(top, x, y, "Metal2", "Metal3")

        # run the tap's line from its cap past its bar to the top edge
        vwire(top, "Metal3", x, y - 0.2, TOP, 0.5)
        bar_low, bar_high = bars[tap][1], bars[tap][3]
        for level in (bar_low + 0.5, bar_high - 0.5):
            via(top, x, level, "Metal2", "Metal3")

    # tie the bottom plate down between the lines
    middle = (TIE_Y[0] + TIE_Y[1]) / 2
    for index in range(1, last + 1, 2):
        via(top, unit_x(index) + width / 2, middle, "Metal1", "Metal5")

    # label the ports in the schematic's order
    pins = {}
    for tap in range(SEGMENTS + 1):
        if tap in feeds:
            x1, _, x2, _ = feeds[tap][0]
        else:
            x1, x2 = line_x(tap) - 0.25, line_x(tap) + 0.25
        pins[f"tap{tap}"] = ("Metal3", x1, TOP - 0.5, x2, TOP)
    pins["vssa"] = ("Metal5", PLATE_X[0] + 1.0, PLATE_TOP - 1.2, PLATE_X[0] + 2.0, PLATE_TOP - 0.2)
    for name in PORTS:
        metal, *corners = pins[name]
        label(top, metal, name, *corners)
    return top, feeds


def feed_resistance(plate, lower_cuts, upper_cuts):
    """Pin to heads of a reference tap: its Metal3 plate, then its Via2 and Via1 fields."""
    x1, y1, x2, y2 = plate
    squares = (y2 - y1) / (x2 - x1)
    return squares * METAL3_SHEET + VIA_CUT / lower_cuts + VIA_CUT / upper_cuts


def main():
    layout.technology_name = "sg13g2"
    print("ladder: drawing 16 units and 6 decoupling caps", flush=True)
    top, feeds = draw()
    for tap, feed in feeds.items():
        print(f"ladder: tap{tap} feed about {feed_resistance(*feed):.2f} ohm at the typical corner")
    finish(top, GDS_PATH, PNG_PATH)


main()
