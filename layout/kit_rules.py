"""Latch-up and wide-metal rule figures."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import numpy

# GDS layer and datatype, from the SG13G2 Open Source Layout Rules (Rev. 0.4), section 2 "Layer Table"
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
INDUCTOR = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# LU.b, section 7.2.2 "Additional Rules for Substrate and NWell Ties"
LUB_REACH_UM = 20.0

# Wide-line spaces as (space, wider than, run above) in um, from M1.e and M1.f (section 5.16),
# Mn.e and Mn.f (section 5.17) and TM2.bR (section 5.25)
METAL1_RULES = [(0.22, 0.3, 1.0), (0.6, 10.0, 10.0)]
METALN_RULES = [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]
METALS = {
    "metal1": ((8, 0), METAL1_RULES),
    "metal2": ((10, 0), METALN_RULES),
    "metal3": ((30, 0), METALN_RULES),
    "metal4": ((50, 0), METALN_RULES),
    "metal5": ((67, 0), METALN_RULES),
    "topmetal2": ((134, 0), [(5.0, 5.0, 50.0)]),
}

# Search limits for the farthest N+ point, in database units and counts
TOLERANCE_DBU = 0.5
EPSILON_DBU = 1e-6
MAX_LEVELS = 64
MAX_BOXES = 2_000_000
GROUP = 256
BUCKET_DBU = 10_000
BLOCK = 1_000_000

# Places listed for each kind of violation
SHOWN_PLACES = 10


class RuleError(Exception):
    pass


def progress(message):
    print(f"kit_rules: {message}", flush=True)


def load(path, top_name):
    if not path.is_file():
        raise RuleError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    top = layout.cell(top_name)
    if top is None:
        raise RuleError(f"{path} has no cell named {top_name}")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def to_dbu(layout, um):
    return round(um / layout.dbu)


def show_places(layout, label, region):
    for number, polygon in enumerate(region.each()):
        if number == SHOWN_PLACES:
            progress(f"{label}: {region.count() - SHOWN_PLACES} more")
            break
        centre = polygon.bbox().center()
        progress(f"{label} at ({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um")


def tie_edges(ties):
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for polygon in ties.each() for edge in polygon.each_edge()]
    return numpy.array(rows, dtype=float).T


def trapezoids(nplus):
    rows, owners = [], []
    for area, polygon in enumerate(nplus.each()):
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            points = list(piece.each_point())
            bottom = min(point.y for point in points)
            top = max(point.y for point in points)
            low = [point.x for point in points if point.y == bottom]
            high = [point.x for point in points if point.y == top]
            rows.append((bottom, top, min(low), max(low), min(high), max(high)))
            owners.append(area)
    return numpy.array(rows, dtype=float).T, numpy.array(owners)


def sides(pieces, y):
    bottom, top, low_left, low_right, high_left, high_right = pieces
    share = (y - bottom) / (top - bottom)
    return low_left + (high_left - low_left) * share, low_right + (high_right - low_right) * share


def distances(x, y, edges):
    start_x, start_y, end_x, end_y = (row[numpy.newaxis, :] for row in edges)
    along_x, along_y = end_x - start_x, end_y - start_y
    share = ((x[:, numpy.newaxis] - start_x) * along_x + (y[:, numpy.newaxis] - start_y) * along_y)
    share = numpy.clip(share / (along_x ** 2 + along_y ** 2), 0.0, 1.0)
    return numpy.hypot(x[:, numpy.newaxis] - start_x - share * along_x, y[:, numpy.newaxis] - start_y - share * along_y)


def tie_distance(x, y, edges):
    result = numpy.empty(x.size)
    step = max(1, BLOCK // edges.shape[1])
    for first in range(0, x.size, step):
        part = slice(first, first + step)
        result[part] = distances(x[part], y[part], edges).min(axis=1)
    return result


def box_bounds(boxes, reach, edges):
    """Upper bound of the tie distance over each box, and the tie distance at its four corners."""
    left, bottom, right, top = boxes
    corners_x = numpy.stack([left, right, left, right])
    corners_y = numpy.stack([bottom, bottom, top, top])
    upper = numpy.empty(left.size)
    nearest = numpy.empty((4, left.size))
    edge_left = numpy.minimum(edges[0], edges[2])
    edge_right = numpy.maximum(edges[0], edges[2])
    edge_bottom = numpy.minimum(edges[1], edges[3])
    edge_top = numpy.maximum(edges[1], edges[3])

    # Take the boxes in groups of neighbours
    order = numpy.lexsort((bottom, numpy.floor(left / BUCKET_DBU)))
    size = max(1, min(GROUP, BLOCK // (4 * edges.shape[1])))
    for first in range(0, order.size, size):
        group = order[first:first + size]

        # Drop edges beyond the group's reach, which no point in the group can have as nearest
        gap_x = numpy.maximum(0.0, numpy.maximum(edge_left - right[group].max(), left[group].min() - edge_right))
        gap_y = numpy.maximum(0.0, numpy.maximum(edge_bottom - top[group].max(), bottom[group].min() - edge_top))
        near = edges[:, numpy.hypot(gap_x, gap_y) <= reach[group].max()]

        # Bound each box edge by edge, because the distance to one edge is convex
        block = distances(corners_x[:, group].ravel(), corners_y[:, group].ravel(), near)
        block = block.reshape(4, group.size, near.shape[1])
        upper[group] = block.max(axis=0).min(axis=1)
        nearest[:, group] = block.min(axis=2)
    return upper, nearest


def meets(pieces, left, bottom, right, top):
    # Look for a height where the piece reaches into the box, at both ends of their common span
    # and where the two gaps cross, since each gap is linear in height
    low = numpy.maximum(bottom, pieces[0])
    high = numpy.minimum(top, pieces[1])
    gaps = []
    for height in (low, high):
        piece_left, piece_right = sides(pieces, height)
        gaps.append((piece_left - right, left - piece_right))
    (left_low, right_low), (left_high, right_high) = gaps
    slope = (left_high - left_low) - (right_high - right_low)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        share = numpy.clip(numpy.where(slope != 0, (right_low - left_low) / slope, 0.0), 0.0, 1.0)
    left_cross = left_low + (left_high - left_low) * share
    right_cross = right_low + (right_high - right_low) * share
    gap = numpy.minimum.reduce([numpy.maximum(left_low, right_low), numpy.maximum(left_high, right_high),
                                numpy.maximum(left_cross, right_cross)])
    return (low <= high) & (gap <= EPSILON_DBU)


def farthest_points(nplus, ties, limit):
    """Farthest tie distance over all N+ areas, within TOLERANCE_DBU, and which areas pass the limit."""
    # An area whose farthest point cannot be told from the limit within the tolerance counts as
    # untied. This happens only where that point lies on a plateau exactly at the limit.
    edges = tie_edges(ties)
    pieces, owners = trapezoids(nplus)
    worst = numpy.full(nplus.count(), -numpy.inf)
    unsure = numpy.zeros(nplus.count(), dtype=bool)

    # Start from the corners of the pieces
    bottom, top, low_left, low_right, high_left, high_right = pieces
    corners_x = numpy.concatenate([low_left, low_right, high_left, high_right])
    corners_y = numpy.concatenate([bottom, bottom, top, top])
    numpy.maximum.at(worst, numpy.tile(owners, 4), tie_distance(corners_x, corners_y, edges))
    boxes = numpy.stack([numpy.minimum(low_left, high_left), bottom, numpy.maximum(low_right, high_right), top])
    piece = numpy.arange(owners.size)
    reach = numpy.full(piece.size, numpy.inf)

    # Split boxes over every piece until no box can raise a figure
    for level in range(MAX_LEVELS):
        if piece.size == 0:
            break
        if piece.size > MAX_BOXES:
            raise RuleError(f"LU.b search needs more than {MAX_BOXES} boxes at level {level}")
        upper, nearest = box_bounds(boxes, reach, edges)

        # Raise each area's worst with the box corners inside its piece
        own = pieces[:, piece]
        corners_x = boxes[[0, 2, 0, 2]]
        corners_y = boxes[[1, 1, 3, 3]]
        left_side, right_side = sides(own, corners_y)
        inside = (corners_y >= own[0]) & (corners_y <= own[1]) & (corners_x >= left_side) & (corners_x <= right_side)
        numpy.maximum.at(worst, owners[piece], numpy.where(inside, nearest, -numpy.inf).max(axis=0))

        # Keep boxes that may still push an area past the limit or raise the overall worst
        area = owners[piece]
        settled = upper <= worst[area] + TOLERANCE_DBU
        open_area = (worst[area] <= limit + EPSILON_DBU) & (upper > limit + EPSILON_DBU)
        unsure[area[open_area & settled]] = True
        keep = ~settled & (open_area | (upper > worst.max() + TOLERANCE_DBU))

        # Quarter the kept boxes and drop quarters that miss their piece
        left, bottom, right, top = boxes[:, keep]
        middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
        boxes = numpy.concatenate([numpy.stack(quarter) for quarter in (
            (left, bottom, middle_x, middle_y), (middle_x, bottom, right, middle_y),
            (left, middle_y, middle_x, top), (middle_x, middle_y, right, top))], axis=1)
        piece = numpy.tile(piece[keep], 4)
        reach = numpy.tile(upper[keep], 4)
        hits = meets(pieces[:, piece], *boxes)
        boxes, piece, reach = boxes[:, hits], piece[hits], reach[hits]
    else:
        raise RuleError(f"LU.b search did not settle in {MAX_LEVELS} levels")
    return worst.max(), (worst > limit + EPSILON_DBU) | unsure


def latchup(layout, top, passive=False):
    # Derive N+ and ties in the substrate as the kit's KLayout DRC deck does in its 7.2 Latch-up table
    activ = shapes(layout, top, ACTIV)
    if activ.is_empty() and not passive:
        raise RuleError(f"Activ {ACTIV[0]}/{ACTIV[1]} has no shapes under {top.name}")
    psd = shapes(layout, top, PSD)
    substrate = db.Region(top.bbox()) - shapes(layout, top, NWELL) - shapes(layout, top, PWELL_BLOCK)
    nplus = (activ - psd - shapes(layout, top, NSD_BLOCK)) & substrate
    ties = activ & psd & substrate
    progress(f"{nplus.count()} N+ areas outside NWell, {ties.count()} substrate ties")
    if nplus.is_empty():
        # A block of resistors and capacitors alone has no N+ area, so none can be untied.
        if passive:
            progress("LU.b: no N+ area outside NWell in this passive block, none untied")
            return 0, 0.0
        raise RuleError("no N+ active outside NWell, so LU.b has nothing to measure")
    if ties.is_empty():
        raise RuleError(f"{nplus.count()} N+ areas outside NWell and no substrate tie at all")

    # Judge every part of each area, as the rule's wording asks. The kit's deck only asks that some
    # part of the area lie within reach of a tie.
    worst, untied = farthest_points(nplus, ties, to_dbu(layout, LUB_REACH_UM))
    far = db.Region([polygon for polygon, beyond in zip(nplus.each(), untied) if beyond])
    show_places(layout, "LU.b untied N+ area", far)

    worst_um = worst * layout.dbu
    progress(f"LU.b farthest N+ {worst_um:.3f} um from a tie, {far.count()} areas beyond {LUB_REACH_UM:g} um")
    return far.count(), worst_um


def wide_space_markers(layout, metal, wide_source, rules):
    markers = db.Region()
    for space, width, run in rules:
        # Open by half the width, which drops lines of exactly that width
        half = to_dbu(layout, width / 2)
        wide = wide_source.sized(-half).sized(half)

        # Check unshielded because KLayout's shielding drops the gap between two wide lines,
        # whose opened copies share their edges with the metal. The run must exceed the rule's.
        pairs = metal.separation_check(wide, to_dbu(layout, space), min_projection=to_dbu(layout, run) + 1,
                                       shielded=False)
        markers += pairs.polygons(1)
    return markers.merged()


def wide_metal(layout, top):
    inductor = shapes(layout, top, INDUCTOR)
    counts = {}
    for name, (layer, rules) in METALS.items():
        metal = shapes(layout, top, layer)
        if metal.is_empty():
            if name == "metal1":
                raise RuleError(f"Metal1 {layer[0]}/{layer[1]} has no shapes under {top.name}")
            progress(f"{name} not drawn")
            counts[name] = 0
            continue

        # Exempt inductor windings from TM2.bR (note 1 of section 5.25)
        wide_source = metal - inductor if name == "topmetal2" else metal
        markers = wide_space_markers(layout, metal, wide_source, rules)
        show_places(layout, f"{name} wide-line space violation", markers)
        counts[name] = markers.count()
        progress(f"{name} {metal.count()} merged shapes, {counts[name]} wide-line space violations")
    return counts


def netlist_ports(path, top_name):
    if not path.is_file():
        raise RuleError(f"no netlist at {path}")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == top_name.lower():
            return [field.lower() for field in fields[2:] if "=" not in field]
    raise RuleError(f"{path} defines no subcircuit {top_name}")


def check_netlist(path, layout, top):
    # Tie the figures to the circuit: every port of its netlist must be a label in the measured cell
    ports = netlist_ports(path, top.name)
    labels = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text_string.lower())
    missing = [port for port in ports if port not in labels]
    if missing:
        raise RuleError(f"{top.name} in the GDS has no label for the netlist's ports {', '.join(missing)}")
    progress(f"netlist {path} matches the cell's {len(ports)} port labels")


def measure(path, top_name, netlist=None, passive=False):
    layout, top = load(path, top_name)
    progress(f"read {path}, top cell {top_name}, {layout.dbu * 1000:g} nm grid")
    if netlist is not None:
        check_netlist(netlist, layout, top)
    untied, worst = latchup(layout, top, passive)
    counts = wide_metal(layout, top)

    figures = {"lub_untied": untied, "lub_worst_um": round(worst, 3),
               "wide_space_violations": sum(counts.values())}
    for name, count in counts.items():
        figures[f"wide_space_{name}"] = count
    return figures


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("top", help="top cell name")
    parser.add_argument("--netlist", type=Path, help="extracted netlist whose ports the cell must label")
    parser.add_argument("--passive", action="store_true",
                        help="the block draws no transistors, so a layout without N+ has no untied N+ area")
    arguments = parser.parse_args()

    try:
        figures = measure(arguments.gds, arguments.top, arguments.netlist, arguments.passive)
    except RuleError as error:
        print(f"kit_rules: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
