# Rail divider layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Device, box, finish, label, layout, ptap, via_row  # noqa: E402

# Unit resistor as in the netlist, w and l in um
UNIT = (2.0, 20.5)

# Row from left to right: A in the top third, B in the bottom two thirds, D a dummy
# Both arms share the centre of the row, so a linear gradient moves them alike.
ROW = "DBABBABD"
PITCH = 3.0

GDS_PATH = "build/gds/divider.gds"
PNG_PATH = "doc/blocks/divider.png"

# Contact bars of the rppd PCell, centre heights in um from the body's lower end
BOTTOM = -0.28
TOP = UNIT[1] + 0.28

# Metal2 tracks under the row and the substrate tie below them
INNER_TRACK = BOTTOM
OUTER_TRACK = -1.5
TIE = (-3.2, -2.4)
PIN_Y = TOP + 1.6


def centre(position):
    return position * PITCH + UNIT[0] / 2


def bar_strap(cell, first, second, y):
    """Metal1 strap joining the contact bars of two neighbouring units at one end."""
    box(cell, "Metal1", centre(first) - 0.98, y - 0.15, centre(second) + 0.98, y + 0.15)


def track(cell, first, second, y, bar):
    """Metal2 track between two units' ends, with Via1 cuts on each unit's Metal1 at y."""
    box(cell, "Metal2", centre(first) - 0.6, y - 0.2, centre(second) + 0.6, y + 0.2)
    for position in (first, second):
        if y != bar:
            box(cell, "Metal1", centre(position) - 0.5, min(y, bar) - 0.2, centre(position) + 0.5, max(y, bar) + 0.15)
        via_row(cell, "Via1", centre(position) - 0.5, centre(position) + 0.5, y)


def riser(cell, position, name):
    """Wide Metal1 from a unit's upper bar to a Metal3 pin above it."""
    x = centre(position)
    box(cell, "Metal1", x - 0.98, TOP, x + 0.98, PIN_Y + 0.5)
    box(cell, "Metal2", x - 0.98, PIN_Y - 0.5, x + 0.98, PIN_Y + 0.5)
    for cut in ("Via1", "Via2"):
        via_row(cell, cut, x - 0.98, x + 0.98, PIN_Y - 0.25)
        via_row(cell, cut, x - 0.98, x + 0.98, PIN_Y + 0.25)
    label(cell, "Metal3", name, x - 0.98, PIN_Y - 0.5, x + 0.98, PIN_Y + 0.5)


def main():
    layout.technology_name = "sg13g2"
    print("divider: drawing six units and two dummies in one row", flush=True)
    top = layout.create_cell("divider")

    # place the units in one row
    for position in range(len(ROW)):
        Device(top, "rppd", position * PITCH, 0.0, w=f"{UNIT[0]}u", l=f"{UNIT[1]}u")

    # join the top third, rail to A at 2, A at 2 to A at 5, A at 5 to div
    track(top, 2, 5, INNER_TRACK, BOTTOM)

    # join the bottom two thirds, div to B at 4, 4 to 3, 3 to 1, 1 to 6, 6 to ground
    bar_strap(top, 4, 5, TOP)
    bar_strap(top, 3, 4, BOTTOM)
    track(top, 1, 3, TOP, TOP)
    track(top, 1, 6, OUTER_TRACK, BOTTOM)
    bar_strap(top, 6, 7, TOP)

    # short each dummy end to end and tie it to the substrate
    width = (len(ROW) - 1) * PITCH + UNIT[0]
    ptap(top, 0.0, TIE[0], width, TIE[1])
    for position in (0, len(ROW) - 1):
        x = centre(position)
        box(top, "Metal1", x - 0.3, BOTTOM, x + 0.3, TOP)
        box(top, "Metal1", x - 0.98, TIE[1], x + 0.98, BOTTOM)

    # label the ports in the schematic's order
    riser(top, 2, "rail")
    riser(top, 5, "div")
    box(top, "Metal2", 0.0, TIE[0], width, TIE[1])
    via_row(top, "Via1", 0.0, width, (TIE[0] + TIE[1]) / 2)
    label(top, "Metal2", "vssa", width / 2 - 1.0, TIE[0], width / 2 + 1.0, TIE[1])

    finish(top, GDS_PATH, PNG_PATH)


main()
