# Drawing helpers shared by the layout scripts

import os

import klayout.db as db

def um(value):
    return int(round(value * 200)) * 5


def snap(value):
    """Centre on the 5 nm drawing grid, so that cuts keep their exact size."""
    return round(value * 200) / 200


LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


layout = db.Layout()
layout.dbu = 0.001


def box(cell, name, x1, y1, x2, y2):
    shape = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(layout.layer(*LAYERS[name])).insert(shape)


def hwire(cell, name, x1, x2, y, width=0.3):
    y = snap(y)
    box(cell, name, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, name, x, y1, y2, width=0.3):
    x = snap(x)
    box(cell, name, x - width / 2, y1, x + width / 2, y2)


def via(cell, x, y, bottom, top, pad=0.4, strap=False):
    """Stack of single cuts from metal bottom to metal top, with square pads.

    On a gate strap the Metal1 pad keeps to the strap's 0.22 um height, so that
    it stays 0.18 um clear of the contact columns.
    """
    x, y = snap(x), snap(y)
    lo, hi = METALS.index(bottom), METALS.index(top)
    if strap:
        box(cell, "Metal1", x - 0.2, y - 0.11, x + 0.2, y + 0.11)
    for level in range(lo, hi):
        cut = CUTS[level]
        size = 0.42 if cut == "TopVia1" else 0.19
        box(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for metal in (METALS[level], METALS[level + 1]):
            if metal == "TopMetal1":
                side = 1.64
            elif cut == "TopVia1":
                side = 0.62
            elif strap and metal == "Metal1":
                continue
            elif metal in (bottom, top):
                side = 0.29
            else:
                side = pad
            width, height = side if isinstance(side, tuple) else (side, side)
            box(cell, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


class Device:
    """One PCell of SG13_dev with its active, gate fingers and contact columns."""

    def __init__(self, cell, kind, x, y, **params):
        variant = layout.create_cell(kind, "SG13_dev", params)
        trans = db.Trans(um(x), um(y))
        cell.insert(db.CellInstArray(variant.cell_index(), trans))

        def merged(name):
            region = db.Region(variant.begin_shapes_rec(layout.layer(*LAYERS[name])))
            boxes = [p.bbox().transformed(trans) for p in region.merged().each()]
            return sorted(boxes, key=lambda b: (b.left, b.bottom))

        active = merged("Activ") or merged("GatPoly") or [variant.bbox().transformed(trans)]
        self.left = min(b.left for b in active) / 1000
        self.right = max(b.right for b in active) / 1000
        self.bottom = min(b.bottom for b in active) / 1000
        self.top = max(b.top for b in active) / 1000
        self.gates = [((b.left + b.right) / 2000, b.width() / 1000) for b in merged("GatPoly")]
        self.columns = [(b.left + b.right) / 2000 for b in merged("Metal1")]


def mos(cell, kind, size, x, y, fingers=None):
    """A MOS PCell of the table's size, or of the given number of its fingers."""
    w, l, ng = size
    count = ng if fingers is None else fingers
    return Device(cell, kind, x, y, w=f"{w / ng * count:.4g}u", l=f"{l:.4g}u", ng=str(count))


def column_via(cell, device, index, y):
    """Via1 on a contact column, with a Metal1 landing."""
    x, y = device.columns[index], snap(y)
    box(cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    return x


def extend_column(cell, device, index, y, width=0.16):
    """Run a contact column's Metal1 on to y."""
    x = device.columns[index]
    box(cell, "Metal1", x - width / 2, min(y, device.bottom), x + width / 2, max(y, device.top))


def ptap(cell, x1, y1, x2, y2):
    box(cell, "Activ", x1, y1, x2, y2)
    box(cell, "pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    contacts(cell, x1, y1, x2, y2)
    box(cell, "Metal1", x1, y1, x2, y2)


def ntap(cell, x1, y1, x2, y2):
    box(cell, "Activ", x1, y1, x2, y2)
    contacts(cell, x1, y1, x2, y2)
    box(cell, "Metal1", x1, y1, x2, y2)


def contacts(cell, x1, y1, x2, y2):
    """Fill a diffusion strip with contacts at 0.36 um pitch, 0.07 um inside its edges."""
    columns = max(1, int((x2 - x1 - 0.14 + 0.2) // 0.36))
    rows = max(1, int((y2 - y1 - 0.14 + 0.2) // 0.36))
    x0 = snap((x1 + x2) / 2 - (columns * 0.36 - 0.2) / 2)
    y0 = snap((y1 + y2) / 2 - (rows * 0.36 - 0.2) / 2)
    for i in range(columns):
        for j in range(rows):
            box(cell, "Cont", x0 + i * 0.36, y0 + j * 0.36, x0 + i * 0.36 + 0.16, y0 + j * 0.36 + 0.16)


def via_row(cell, cut, x1, x2, y):
    """A row of cuts at 0.5 um pitch between two wide wires."""
    count = int((x2 - x1 - 0.2) // 0.5)
    start = snap((x1 + x2) / 2 - (count - 1) * 0.25)
    for k in range(count):
        box(cell, cut, start + k * 0.5 - 0.095, y - 0.095, start + k * 0.5 + 0.095, y + 0.095)


def label(cell, metal, name, x1, y1, x2, y2):
    box(cell, metal, x1, y1, x2, y2)
    pin_layer = layout.layer(LAYERS[metal][0], 2)
    shape = db.Box(um(x1), um(y1), um(x2), um(y2))
    cell.shapes(pin_layer).insert(shape)
    cell.shapes(pin_layer).insert(db.Text(name, db.Trans(shape.center().x, shape.center().y)))


def render(top, path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    kit = os.environ["KLAYOUT_PATH"].split(os.pathsep)[0]
    view.load_layer_props(os.path.join(kit, "tech", "sg13g2.lyp"))
    view.max_hier()
    extent = top.dbbox().enlarged(5.0, 2.0)
    view.zoom_box(extent)
    width = min(1600, round(800 * extent.width() / extent.height()))
    view.save_image(path, width, round(width * extent.height() / extent.width()))


def finish(top, gds_path, png_path):
    """Write the GDS and its picture, and print the cell's size.

    The picture comes last, because the view takes the layout over and drops its cells.
    """
    os.makedirs(os.path.dirname(gds_path), exist_ok=True)
    layout.write(gds_path)
    name, extent = top.name, top.dbbox()
    print(f"{name}: wrote {gds_path}, {extent.width():.1f} x {extent.height():.1f} um"
          f" = {extent.width() * extent.height():.0f} um2", flush=True)
    render(top, png_path)
    print(f"{name}: wrote {png_path}, {os.path.getsize(png_path) / 1024:.0f} kB", flush=True)
