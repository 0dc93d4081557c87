"""Kit rule figures on small layouts."""

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy
import pytest

from layout import kit_rules

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"

# Keep the layer numbers apart from the script's own table, so a slip in either one shows
LAYERS = {
    "activ": (1, 0),
    "nsd_block": (7, 21),
    "psd": (14, 0),
    "inductor": (27, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal1": (126, 0),
    "topmetal2": (134, 0),
}
METAL_FIGURES = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]


def box(layer, left, bottom, right, upper, cell="top"):
    return [(cell, layer, db.DBox(left, bottom, right, upper))]


def polygon(layer, *points):
    return [("top", layer, db.DPolygon([db.DPoint(x, y) for x, y in points]))]


def tie(left, bottom, right, upper, cell="top"):
    return (box("activ", left, bottom, right, upper, cell)
            + box("psd", left - 0.1, bottom - 0.1, right + 0.1, upper + 0.1, cell))


def nplus(left, bottom, right, upper):
    return box("activ", left, bottom, right, upper)


def wire(left, bottom, right, upper):
    return box("metal1", left, bottom, right, upper)


# Keep LU.b met and Metal1 drawn, far from the metal under test
BASE = tie(-200, -200, -199, -190) + nplus(-195, -196, -194, -194) + wire(-200, -180, -199, -179)


def write_gds(path, shapes, top="dut", child_at=(0, 0), dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    top_cell = layout.create_cell(top)
    child = layout.create_cell("tie_cell")
    for cell_name, layer, shape in shapes:
        cell = child if cell_name == "child" else top_cell
        cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)
    if child.is_empty():
        layout.delete_cell(child.cell_index())
    else:
        top_cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*child_at))))
    layout.write(str(path))


def run_script(gds, top, options=()):
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), top, *options], capture_output=True, text=True)
    print(result.stdout, end="")
    print(result.stderr, end="")
    return result


def run(tmp_path, shapes, top="dut", asked_top=None, child_at=(0, 0), dbu=0.001, options=()):
    gds = tmp_path / "case.gds"
    write_gds(gds, shapes, top, child_at, dbu)
    return run_script(gds, asked_top or top, options)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def latchup(tmp_path, shapes, **options):
    values = figures(run(tmp_path, shapes + wire(0, 30, 1, 31), **options))
    return values["lub_untied"], values["lub_worst_um"]


def spacing(tmp_path, shapes):
    values = figures(run(tmp_path, BASE + shapes))
    counts = {name: values[f"wide_space_{name}"] for name in METAL_FIGURES}
    assert values["wide_space_violations"] == sum(counts.values())
    assert values["lub_untied"] == 0
    return counts


def only(name, count=1):
    return {metal: (count if metal == name else 0) for metal in METAL_FIGURES}


NONE = only("metal1", 0)


def assert_cannot_measure(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def point_to_edge(x, y, start_x, start_y, end_x, end_y):
    along_x, along_y = end_x - start_x, end_y - start_y
    share = min(1.0, max(0.0, ((x - start_x) * along_x + (y - start_y) * along_y) / (along_x ** 2 + along_y ** 2)))
    return math.hypot(x - start_x - share * along_x, y - start_y - share * along_y)


# LU.b

# Ties and one N+ area: label, ties, N+ area, untied areas, worst distance (um)
LATCHUP_CASES = [
    ("N+ 15 um beside a tie, farthest part at 16 um", [(0, 0, 1, 10)], (16, 4, 17, 6), 0, 16.0),
    ("N+ 25 um beside a tie, farthest part at 26 um", [(0, 0, 1, 10)], (26, 4, 27, 6), 1, 26.0),
    ("far edge of the N+ exactly 20 um from the tie", [(0, 0, 1, 10)], (19, 4, 21, 6), 0, 20.0),
    ("far edge of the N+ one 5 nm grid step beyond 20 um", [(0, 0, 1, 10)], (19, 4, 21.005, 6), 1, 20.005),
    ("N+ on the diagonal, 13 um by 13 um from the tie's corner", [(0, 0, 1, 1)], (13, 13, 14, 14), 0, 13 * math.sqrt(2)),
    ("one N+ strip from 4 to 25 um beyond the tie", [(0, 0, 1, 10)], (5, 4, 26, 5), 1, 25.0),
    ("N+ strip between ties 30 um apart, middle 15 um from both", [(0, 0, 1, 10), (31, 0, 32, 10)], (2, 4, 30, 6), 0, 15.0),
    ("N+ strip between ties 44 um apart, middle 22 um from both", [(0, 0, 1, 10), (45, 0, 46, 10)], (2, 4, 44, 6), 1, 22.0),
    # The search settles within 0.5 nm, so a middle exactly at the limit counts as untied
    ("strip middle exactly 20 um from both ties", [(0, 0, 1, 10), (41, 0, 42, 10)], (2, 4, 39.7, 6), 1, 20.0),
]


@pytest.mark.parametrize("label, ties, area, untied_count, reach", LATCHUP_CASES, ids=[case[0] for case in LATCHUP_CASES])
def test_latchup_cases(tmp_path, label, ties, area, untied_count, reach):
    print(f"LU.b: {label}")
    shapes = [shape for corners in ties for shape in tie(*corners)] + nplus(*area)
    untied, worst = latchup(tmp_path, shapes)
    assert (untied, worst) == (untied_count, pytest.approx(reach, abs=0.002))


def test_far_edges_never_hide_the_nearest_tie():
    print("LU.b: box bounds with far edges dropped match those over every edge")
    generator = numpy.random.default_rng(11)
    starts = generator.uniform(0, 200_000, (2, 600))
    ends = starts + generator.uniform(-3000, 3000, (2, 600))
    edges = numpy.concatenate([starts, ends])
    corners = generator.uniform(0, 200_000, (2, 3000))
    boxes = numpy.concatenate([corners, corners + generator.uniform(10, 2000, (2, 3000))])
    upper, nearest = kit_rules.box_bounds(boxes, numpy.full(3000, numpy.inf), edges)
    culled_upper, culled_nearest = kit_rules.box_bounds(boxes, upper, edges)
    assert numpy.array_equal(culled_nearest, nearest)
    assert numpy.array_equal(culled_upper, upper)

    # Compare the first boxes with a plain search over every edge
    for index in range(20):
        for corner, (x, y) in enumerate([(0, 1), (2, 1), (0, 3), (2, 3)]):
            plain = min(point_to_edge(boxes[x, index], boxes[y, index], *edges[:, number]) for number in range(600))
            assert nearest[corner, index] == pytest.approx(plain, rel=1e-12)


@pytest.mark.parametrize("reach, untied_count", [(15, 0), (22, 1)])
def test_diamond_nplus(tmp_path, reach, untied_count):
    print(f"LU.b: N+ diamond with its far corner {reach} um from a tie")
    corner = 1 + reach
    diamond = polygon("activ", (corner, 8), (corner - 3, 11), (corner - 6, 8), (corner - 3, 5))
    untied, worst = latchup(tmp_path, tie(0, 0, 1, 16) + diamond)
    assert (untied, worst) == (untied_count, pytest.approx(reach, abs=0.002))


@pytest.mark.parametrize("far_side", ["left", "right"])
@pytest.mark.parametrize("far_first", [True, False])
def test_worst_area_is_found_in_either_order(tmp_path, far_side, far_first):
    print(f"LU.b: N+ at 16 and 26 um on opposite sides, the far one on the {far_side}, drawn first: {far_first}")
    near = nplus(16, 4, 17, 6) if far_side == "left" else nplus(-16, 4, -15, 6)
    far = nplus(-26, 4, -25, 6) if far_side == "left" else nplus(26, 4, 27, 6)
    areas = far + near if far_first else near + far
    untied, worst = latchup(tmp_path, tie(0, 0, 1, 10) + areas)
    assert (untied, worst) == (1, pytest.approx(26.0, abs=0.002))


def test_far_areas_are_counted_one_each(tmp_path):
    print("LU.b: N+ at 10, 25 and 30 um, tie in a placed subcell")
    boxes = tie(0, 0, 1, 10, cell="child") + nplus(11, 4, 12, 6) + nplus(26, 4, 27, 6) + nplus(31, 4, 32, 6)
    untied, worst = latchup(tmp_path, boxes)
    assert (untied, worst) == (2, pytest.approx(31.0, abs=0.002))


def test_subcell_placement_is_applied(tmp_path):
    print("LU.b: tie drawn at the origin of a subcell placed 10 um to the right")
    untied, worst = latchup(tmp_path, tie(0, 0, 1, 10, cell="child") + nplus(26, 4, 27, 6), child_at=(10, 0))
    assert (untied, worst) == (0, pytest.approx(16.0, abs=0.002))


def test_half_nanometre_grid(tmp_path):
    print("LU.b: N+ 25 um beside a tie on a 0.5 nm database grid")
    untied, worst = latchup(tmp_path, tie(0, 0, 1, 10) + nplus(26, 4, 27, 6), dbu=0.0005)
    assert (untied, worst) == (1, pytest.approx(26.0, abs=0.002))


@pytest.mark.parametrize("cover", ["nwell", "pwell_block"])
def test_nplus_in_a_well_is_ignored(tmp_path, cover):
    print(f"LU.b: N+ 40 um away under {cover}, another 15 um away in the substrate")
    boxes = tie(0, 0, 1, 10) + nplus(16, 4, 17, 6) + nplus(41, 4, 42, 6) + box(cover, 38, 2, 45, 8)
    untied, worst = latchup(tmp_path, boxes)
    assert (untied, worst) == (0, pytest.approx(16.0, abs=0.002))


def test_blocked_active_is_no_nplus(tmp_path):
    print("LU.b: Activ under nSD:block 40 um away, N+ 15 um away")
    boxes = tie(0, 0, 1, 10) + nplus(16, 4, 17, 6) + nplus(41, 4, 42, 6) + box("nsd_block", 40, 3, 43, 7)
    untied, worst = latchup(tmp_path, boxes)
    assert (untied, worst) == (0, pytest.approx(16.0, abs=0.002))


def test_no_tie_fails(tmp_path):
    print("LU.b: N+ outside NWell and no tie")
    result = run(tmp_path, nplus(16, 4, 17, 6) + wire(0, 20, 1, 21))
    assert_cannot_measure(result, "no substrate tie")


def test_pplus_in_nwell_is_no_tie(tmp_path):
    print("LU.b: the only P+ sits in an NWell")
    boxes = tie(0, 0, 1, 10) + box("nwell", -2, -2, 3, 12) + nplus(16, 4, 17, 6) + wire(0, 20, 1, 21)
    assert_cannot_measure(run(tmp_path, boxes), "no substrate tie")


def test_no_nplus_fails(tmp_path):
    print("LU.b: only a tie, no N+ to measure")
    assert_cannot_measure(run(tmp_path, tie(0, 0, 1, 10) + wire(0, 20, 1, 21)), "no N+ active")


def test_passive_block_without_nplus_has_none_untied(tmp_path):
    print("LU.b: passive block, only a tie")
    values = figures(run(tmp_path, tie(0, 0, 1, 10) + wire(0, 20, 1, 21), options=["--passive"]))
    assert (values["lub_untied"], values["lub_worst_um"]) == (0, 0)


def test_passive_block_without_activ_has_none_untied(tmp_path):
    print("LU.b: passive block, metal only")
    values = figures(run(tmp_path, wire(0, 20, 1, 21), options=["--passive"]))
    assert (values["lub_untied"], values["lub_worst_um"]) == (0, 0)


def test_passive_block_still_measures_its_nplus(tmp_path):
    print("LU.b: passive block with N+ 25 um from its tie")
    values = figures(run(tmp_path, tie(0, 0, 1, 10) + nplus(26, 4, 27, 6) + wire(0, 20, 1, 21),
                         options=["--passive"]))
    assert values["lub_untied"] == 1
    assert values["lub_worst_um"] == pytest.approx(26.0, abs=0.002)


def test_passive_block_with_nplus_and_no_tie_fails(tmp_path):
    print("LU.b: passive block with N+ and no tie")
    result = run(tmp_path, nplus(16, 4, 17, 6) + wire(0, 20, 1, 21), options=["--passive"])
    assert_cannot_measure(result, "no substrate tie")


# Metal1 wide lines

def test_metal1_wide_line_at_020_fails(tmp_path):
    print("Metal1: 0.35 um line, 0.20 um space over a 2 um run")
    assert spacing(tmp_path, wire(0, 0, 0.35, 5) + wire(0.55, 0, 0.75, 2)) == only("metal1")


def test_metal1_wide_line_at_022_passes(tmp_path):
    print("Metal1: 0.35 um line, 0.22 um space over a 2 um run")
    assert spacing(tmp_path, wire(0, 0, 0.35, 5) + wire(0.57, 0, 0.77, 2)) == NONE


def test_metal1_short_run_passes(tmp_path):
    print("Metal1: 0.35 um line, 0.20 um space over a 0.8 um run")
    assert spacing(tmp_path, wire(0, 0, 0.35, 5) + wire(0.55, 0, 0.75, 0.8)) == NONE


def test_metal1_line_of_030_is_not_wide(tmp_path):
    print("Metal1: two 0.30 um lines, 0.20 um space over a 2 um run")
    assert spacing(tmp_path, wire(0, 0, 0.3, 5) + wire(0.5, 0, 0.8, 2)) == NONE


def test_two_wide_lines_are_one_violation(tmp_path):
    print("Metal1: two 0.5 um lines facing at 0.20 um over 5 um")
    assert spacing(tmp_path, wire(0, 0, 0.5, 5) + wire(0.7, 0, 1.2, 5)) == only("metal1")


def test_notch_beside_wide_part_fails(tmp_path):
    print("Metal1: a 0.2 um arm folded back 0.20 um over a 0.5 um trunk")
    boxes = wire(0, 0, 5, 0.5) + wire(0, 0.5, 0.2, 0.9) + wire(0, 0.7, 5, 0.9)
    assert spacing(tmp_path, boxes) == only("metal1")


def test_branch_of_wide_line_passes(tmp_path):
    print("Metal1: a 0.2 um branch leaving a 1 um trunk")
    assert spacing(tmp_path, wire(0, 0, 5, 1) + wire(2, 1, 2.2, 4)) == NONE


def test_metal1_very_wide_at_050_fails(tmp_path):
    print("Metal1: two 12 um plates, 0.5 um space over 12 um")
    assert spacing(tmp_path, wire(0, 0, 12, 12) + wire(12.5, 0, 24.5, 12)) == only("metal1")


# Metal2 to Metal5 wide lines

@pytest.mark.parametrize("metal", ["metal2", "metal3", "metal4", "metal5"])
def test_metaln_wide_line_at_023_fails(tmp_path, metal):
    print(f"{metal}: 0.45 um line, 0.23 um space over a 2 um run")
    assert spacing(tmp_path, box(metal, 0, 0, 0.45, 5) + box(metal, 0.68, 0, 0.88, 2)) == only(metal)


def test_metal4_wide_line_at_024_passes(tmp_path):
    print("Metal4: 0.45 um line, 0.24 um space over a 2 um run")
    assert spacing(tmp_path, box("metal4", 0, 0, 0.45, 5) + box("metal4", 0.69, 0, 0.89, 2)) == NONE


def test_metal2_line_of_035_is_not_wide(tmp_path):
    print("Metal2: 0.35 um line, 0.23 um space over a 2 um run")
    assert spacing(tmp_path, box("metal2", 0, 0, 0.35, 5) + box("metal2", 0.58, 0, 0.78, 2)) == NONE


def test_metal1_wide_line_at_023_passes(tmp_path):
    print("Metal1: 0.45 um line, 0.23 um space over a 2 um run")
    assert spacing(tmp_path, wire(0, 0, 0.45, 5) + wire(0.68, 0, 0.88, 2)) == NONE


# Two lines side by side: label, layer, first line, second line, metal expected to fail
PAIRS = [
    ("Metal3: two 12 um lines, 0.5 um space over 12 um", "metal3", (0, 0, 12, 12), (12.5, 0, 24.5, 12), "metal3"),
    ("Metal3: two 12 um lines, 0.65 um space over 12 um", "metal3", (0, 0, 12, 12), (12.65, 0, 24.65, 12), None),
    ("Metal3: two 8 um lines, 0.5 um space over 12 um", "metal3", (0, 0, 8, 12), (8.5, 0, 16.5, 12), None),
    ("Metal3: two 12 um lines, 0.5 um space over 8 um", "metal3", (0, 0, 12, 12), (12.5, 4, 24.5, 12), None),
    ("TopMetal2: 6 um line, 4 um space over 60 um", "topmetal2", (0, 0, 6, 60), (10, 0, 12, 60), "topmetal2"),
    ("TopMetal2: 6 um line, 4 um space over exactly 50 um", "topmetal2", (0, 0, 6, 60), (10, 0, 12, 50), None),
    ("TopMetal2: 6 um line, 5 um space over 60 um", "topmetal2", (0, 0, 6, 60), (11, 0, 13, 60), None),
    ("TopMetal2: two 4 um lines, 4 um space over 60 um", "topmetal2", (0, 0, 4, 60), (8, 0, 12, 60), None),
    ("TopMetal1: 6 um line, 4 um space over 60 um", "topmetal1", (0, 0, 6, 60), (10, 0, 12, 60), None),
]


@pytest.mark.parametrize("label, layer, first, second, failing", PAIRS, ids=[pair[0] for pair in PAIRS])
def test_line_pairs(tmp_path, label, layer, first, second, failing):
    print(label)
    expected = only(failing) if failing else NONE
    assert spacing(tmp_path, box(layer, *first) + box(layer, *second)) == expected


def test_violations_on_two_metals_add_up(tmp_path):
    print("Metal2 and Metal5: one wide-line violation each")
    boxes = (box("metal2", 0, 0, 0.45, 5) + box("metal2", 0.68, 0, 0.88, 2)
             + box("metal5", 0, 0, 0.45, 5) + box("metal5", 0.68, 0, 0.88, 2))
    assert spacing(tmp_path, boxes) == {**only("metal2"), "metal5": 1}


# TopMetal2 wide lines

def test_topmetal2_in_inductor_passes(tmp_path):
    print("TopMetal2: 6 um winding inside IND, 4 um space over 60 um")
    boxes = box("topmetal2", 0, 0, 6, 60) + box("topmetal2", 10, 0, 12, 60) + box("inductor", -1, -1, 7, 61)
    assert spacing(tmp_path, boxes) == NONE


# Inputs

def test_missing_file_fails(tmp_path):
    print("inputs: GDS file that does not exist")
    assert_cannot_measure(run_script(tmp_path / "absent.gds", "dut"), "no GDS file")


def test_garbled_file_fails(tmp_path):
    print("inputs: file that is not GDS")
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"this is not a stream file\n" * 20)
    assert_cannot_measure(run_script(gds, "dut"), "cannot read")


def test_truncated_file_fails(tmp_path):
    print("inputs: GDS cut off halfway")
    gds = tmp_path / "whole.gds"
    write_gds(gds, BASE)
    cut = tmp_path / "cut.gds"
    cut.write_bytes(gds.read_bytes()[: gds.stat().st_size // 2])
    assert_cannot_measure(run_script(cut, "dut"), "cannot read")


def test_missing_top_cell_fails(tmp_path):
    print("inputs: top cell that is not in the GDS")
    result = run(tmp_path, BASE, top="dut", asked_top="comparator_array")
    assert_cannot_measure(result, "no cell named comparator_array")


def test_missing_activ_fails(tmp_path):
    print("inputs: no Activ drawn")
    assert_cannot_measure(run(tmp_path, wire(0, 0, 1, 1) + box("psd", 0, 0, 1, 1)), "Activ")


def test_missing_metal1_fails(tmp_path):
    print("inputs: no Metal1 drawn")
    assert_cannot_measure(run(tmp_path, tie(0, 0, 1, 10) + nplus(16, 4, 17, 6)), "Metal1")


# Netlist of the measured cell

def label(text):
    return [("top", "metal1", db.DText(text, db.DTrans(db.DVector(-199.5, -179.5))))]


def run_with_netlist(tmp_path, netlist_text, labels):
    gds = tmp_path / "case.gds"
    write_gds(gds, BASE + [shape for text in labels for shape in label(text)])
    netlist = tmp_path / "case.spice"
    netlist.write_text(netlist_text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), "dut", "--netlist", str(netlist)],
                            capture_output=True, text=True)
    print(result.stdout, end="")
    print(result.stderr, end="")
    return result


def test_netlist_ports_labelled_passes(tmp_path):
    print("netlist ports a and b, both labelled in the cell")
    result = run_with_netlist(tmp_path, "* case\n.subckt dut a\n+ b\n.ends\n", ["a", "b"])
    assert figures(result)["lub_untied"] == 0


def test_netlist_port_without_label_fails(tmp_path):
    print("netlist port c has no label in the cell")
    result = run_with_netlist(tmp_path, ".subckt dut a b c\n.ends\n", ["a", "b"])
    assert_cannot_measure(result, "no label for the netlist's ports c")


def test_netlist_of_another_cell_fails(tmp_path):
    print("netlist defines another cell")
    result = run_with_netlist(tmp_path, ".subckt other a b\n.ends\n", ["a", "b"])
    assert_cannot_measure(result, "defines no subcircuit dut")
