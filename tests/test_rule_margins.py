import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rule_margins.py"
sys.path.insert(0, str(ROOT / "layout"))
import rule_margins  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)

TIE_BOX = (0, 0, 2, 10)


def tie(*boxes):
    boxes = boxes or (TIE_BOX,)
    return {ACTIV: list(boxes), PSD: list(boxes)}


def merge(*groups):
    shapes = {}
    for group in groups:
        for layer, items in group.items():
            shapes.setdefault(layer, []).extend(items)
    return shapes


def add_shapes(layout, cell, shapes):
    for (layer, datatype), items in shapes.items():
        index = layout.layer(layer, datatype)
        for item in items:
            if isinstance(item, db.DPolygon):
                cell.shapes(index).insert(item)
            else:
                cell.shapes(index).insert(db.DBox(*item))


def write(folder, shapes, name="case.gds", cell="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    add_shapes(layout, layout.create_cell(cell), shapes)
    path = folder / name
    layout.write(str(path))
    return path


def run(path, *options):
    lines = rule_margins.report(*rule_margins.measure(path, *options)).splitlines()
    values = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    notes = [line for line in lines if " = " not in line]
    return values, notes


def run_script(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        capture_output=True, text=True, check=False,
    )


def assert_distance(values, expected):
    resolution = values["lu_b_distance_resolution_um"]
    assert 0 < resolution <= 0.02
    assert values["lu_b_distance_max_um"] == pytest.approx(expected, abs=resolution)
    assert values["lu_b_limit_um"] == 20


# LU.b

def test_nplus_area_25um_from_tie(tmp_path):
    shapes = merge(tie(), {ACTIV: [(17, 0, 27, 10)]})
    values, _ = run(write(tmp_path, shapes))
    assert_distance(values, 25.0)


def test_distance_is_euclidean(tmp_path):
    # far corner sits 15 um right and 20 um up from the tie corner
    shapes = merge(tie((0, 0, 1, 1)), {ACTIV: [(12, 17, 16, 21)]})
    values, _ = run(write(tmp_path, shapes))
    assert_distance(values, 25.0)


@pytest.mark.parametrize("left,right", [(14, 18), (18, 14)])
def test_farther_nplus_area_is_taken(tmp_path, left, right):
    areas = [(-left, 0, -left + 2, 10), (right, 0, right + 2, 10)]
    shapes = merge(tie(), {ACTIV: areas})
    values, _ = run(write(tmp_path, shapes))
    assert_distance(values, max(left, right))


def test_nplus_inside_tie_ring(tmp_path):
    ring = db.DPolygon(db.DBox(0, 0, 60, 60))
    ring.insert_hole(db.DBox(1, 1, 59, 59))
    shapes = {ACTIV: [ring, (29, 29, 31, 31)], PSD: [ring]}
    # the farthest point is the middle of the N+ area, not one of its corners
    values, _ = run(write(tmp_path, shapes))
    assert_distance(values, 29.0)


def test_wells_hide_nplus_and_pplus(tmp_path):
    # N+ in NWell or under a PWell block is no N+ area of the rule, and P+ there is no tie
    shapes = merge(
        tie(),
        {ACTIV: [(17, 0, 27, 10), (60, 0, 62, 10), (90, 0, 92, 10)]},
        tie((27.5, 0, 28.5, 10), (29.5, 0, 30.5, 10)),
        {PWELL_BLOCK: [(27.3, -1, 28.7, 11), (88, -1, 94, 11)]},
        {NWELL: [(29.3, -1, 30.7, 11), (58, -1, 64, 11)]},
    )
    values, _ = run(write(tmp_path, shapes))
    assert_distance(values, 25.0)


def test_hierarchy_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("unit")
    add_shapes(layout, child, merge(tie(), {ACTIV: [(17, 0, 27, 10)]}))
    add_shapes(layout, top, {METAL2: [(0, 0, 10, 1)]})
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(100, 0)))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(0, 50))))
    child_metal = layout.create_cell("rail")
    add_shapes(layout, child_metal, {METAL2: [(0, 0, 10, 1)]})
    top.insert(db.DCellInstArray(child_metal.cell_index(), db.DTrans(0, 1.23)))
    path = tmp_path / "case.gds"
    layout.write(str(path))

    values, _ = run(path)
    assert_distance(values, 25.0)
    assert values["metal2_wide_space_min_um"] == pytest.approx(0.23, abs=1e-9)


def test_no_nplus_area_is_said(tmp_path):
    values, notes = run(write(tmp_path, tie()))
    assert "lu_b_distance_max_um" not in values
    assert "lu_b: no N+ Activ outside an n-well" in notes


# wide-line spaces

def test_wide_metal2_pair(tmp_path):
    shapes = merge(tie(), {METAL2: [(0, 0, 10, 1), (0, 1.21, 10, 2.21)]})
    values, notes = run(write(tmp_path, shapes))
    assert values["metal2_wide_space_min_um"] == pytest.approx(0.21, abs=1e-9)
    assert values["metal2_wide_space_rule_um"] == 0.24
    assert "metal3_wide: no metal3 line wider than 0.39 um" in notes
    assert "metal2_10um: no metal2 line wider than 10 um" in notes


@pytest.mark.parametrize("first,second", [(0.25, 0.4), (0.4, 0.25)])
def test_closer_wide_pair_is_taken(tmp_path, first, second):
    lines = [
        (0, 0, 10, 1), (0, 1 + first, 10, 2 + first),
        (30, 0, 40, 1), (30, 1 + second, 40, 2 + second),
    ]
    values, _ = run(write(tmp_path, merge(tie(), {METAL3: lines})))
    assert values["metal3_wide_space_min_um"] == pytest.approx(0.25, abs=1e-9)


def test_narrow_line_beside_wide_line(tmp_path):
    shapes = merge(tie(), {METAL2: [(0, 0, 10, 1), (0, 1.23, 10, 1.43)]})
    values, _ = run(write(tmp_path, shapes))
    assert values["metal2_wide_space_min_um"] == pytest.approx(0.23, abs=1e-9)


def test_narrow_lines_have_no_wide_rule(tmp_path):
    # 0.39 um is not wider than 0.39 um
    shapes = merge(tie(), {METAL2: [(0, 0, 10, 0.39), (0, 0.6, 10, 0.8)]})
    values, notes = run(write(tmp_path, shapes))
    assert "metal2_wide_space_min_um" not in values
    assert "metal2_wide: no metal2 line wider than 0.39 um" in notes


def test_short_run_is_not_counted(tmp_path):
    stubs = [(2, 1.21, 2.9, 1.41), (5, 1.25, 6.1, 1.45)]
    shapes = merge(tie(), {METAL2: [(0, 0, 10, 1), *stubs]})
    values, _ = run(write(tmp_path, shapes))
    assert values["metal2_wide_space_min_um"] == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("length,counted", [(1.2, True), (0.8, False)])
def test_run_along_wide_part(tmp_path, length, counted):
    # a wide bump on a narrow line, its edge in line with the neighbour's run
    bump = (4, 0, 4 + length, 1)
    shapes = merge(tie(), {METAL2: [(0, 0, 10, 0.2), bump, (0, -0.45, 10, -0.25)]})
    values, notes = run(write(tmp_path, shapes))
    if counted:
        assert values["metal2_wide_space_min_um"] == pytest.approx(0.25, abs=1e-9)
    else:
        assert "metal2_wide: no space below 0.96 um over a run above 1 um" in notes


def test_narrow_pair_beside_wide_pair(tmp_path):
    lines = [(0, 0, 10, 1), (0, 1.3, 10, 2.3), (20, 0, 30, 0.2), (20, 0.41, 30, 0.61)]
    values, _ = run(write(tmp_path, merge(tie(), {METAL2: lines})))
    assert values["metal2_wide_space_min_um"] == pytest.approx(0.3, abs=1e-9)


def test_no_neighbour_within_search(tmp_path):
    shapes = merge(tie(), {METAL2: [(0, 0, 10, 1), (0, 3, 10, 4)]})
    values, notes = run(write(tmp_path, shapes))
    assert "metal2_wide_space_min_um" not in values
    assert "metal2_wide: no space below 0.96 um over a run above 1 um" in notes
    assert values["metal2_wide_space_rule_um"] == 0.24


def test_notch_of_wide_line(tmp_path):
    points = [(0, 0), (2.3, 0), (2.3, 5), (1.3, 5), (1.3, 1), (1, 1), (1, 5), (0, 5)]
    notch = db.DPolygon([db.DPoint(x, y) for x, y in points])
    values, _ = run(write(tmp_path, merge(tie(), {METAL3: [notch]})))
    assert values["metal3_wide_space_min_um"] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("width,wide", [(0.31, True), (0.3, False)])
def test_metal1_width_threshold(tmp_path, width, wide):
    lines = [(0, 0, 10, width), (0, width + 0.2, 10, 2 * width + 0.2)]
    values, notes = run(write(tmp_path, merge(tie(), {METAL1: lines})))
    if wide:
        assert values["metal1_wide_space_min_um"] == pytest.approx(0.2, abs=1e-9)
        assert values["metal1_wide_space_rule_um"] == 0.22
    else:
        assert "metal1_wide: no metal1 line wider than 0.3 um" in notes


@pytest.mark.parametrize("run_um,counted", [(12, True), (9, False)])
def test_10um_case(tmp_path, run_um, counted):
    lines = [(0, 0, 20, 12), (20 - run_um, 12.5, 40 - run_um, 24.5)]
    values, notes = run(write(tmp_path, merge(tie(), {METAL4: lines})))
    assert values["metal4_wide_space_min_um"] == pytest.approx(0.5, abs=1e-9)
    assert values["metal4_10um_space_rule_um"] == 0.6
    if counted:
        assert values["metal4_10um_space_min_um"] == pytest.approx(0.5, abs=1e-9)
    else:
        assert "metal4_10um_space_min_um" not in values
        assert "metal4_10um: no space below 2.4 um over a run above 10 um" in notes


@pytest.mark.parametrize("width,run_um,expected", [(6, 60, 4.0), (6, 45, None), (4.9, 60, None)])
def test_topmetal2(tmp_path, width, run_um, expected):
    lines = [(0, 0, 60, width), (60 - run_um, width + 4, 120 - run_um, 2 * width + 4)]
    values, notes = run(write(tmp_path, merge(tie(), {TOPMETAL2: lines})))
    if expected is not None:
        assert values["topmetal2_wide_space_min_um"] == pytest.approx(expected, abs=1e-9)
        assert values["topmetal2_wide_space_rule_um"] == 5
    else:
        assert "topmetal2_wide_space_min_um" not in values


def test_topmetal2_under_inductor_is_not_wide(tmp_path):
    lines = [(0, 0, 60, 6), (0, 10, 60, 16)]
    shapes = merge(tie(), {TOPMETAL2: lines, IND: [(-1, -1, 61, 17)]})
    _, notes = run(write(tmp_path, shapes))
    assert "topmetal2_wide: no topmetal2 line wider than 5 um" in notes


# command line and failures

def test_command_prints_margins(tmp_path):
    shapes = merge(tie(), {ACTIV: [(17, 0, 27, 10)], METAL2: [(0, 0, 10, 1), (0, 1.21, 10, 2.21)]})
    result = run_script(write(tmp_path, shapes))
    assert result.returncode == 0, result.stderr
    assert "metal2_wide_space_min_um = 0.210" in result.stdout.splitlines()
    assert "lu_b_distance_max_um = 25.0" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


@pytest.mark.parametrize("content", [b"not a layout\n", "truncated"])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    if content == "truncated":
        whole = write(tmp_path, merge(tie(), {ACTIV: [(17, 0, 27, 10)]})).read_bytes()
        content = whole[: len(whole) // 2]
    path.write_bytes(content)
    result = run_script(path)
    assert result.returncode != 0
    assert "not a readable layout" in result.stderr
    assert result.stdout == ""


def test_missing_activ_fails(tmp_path):
    result = run_script(write(tmp_path, {METAL2: [(0, 0, 10, 1)]}))
    assert result.returncode != 0
    assert "no Activ" in result.stderr


def test_missing_tie_fails(tmp_path):
    shapes = {ACTIV: [(17, 0, 27, 10)], PSD: [(40, 0, 42, 10)]}
    result = run_script(write(tmp_path, shapes))
    assert result.returncode != 0
    assert "no substrate tie" in result.stderr


def test_tie_only_inside_nwell_fails(tmp_path):
    shapes = merge(tie(), {ACTIV: [(17, 0, 27, 10)], NWELL: [(-1, -1, 3, 11)]})
    result = run_script(write(tmp_path, shapes))
    assert result.returncode != 0
    assert "no substrate tie" in result.stderr


def test_top_cell_choice(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    add_shapes(layout, layout.create_cell("near"), merge(tie(), {ACTIV: [(7, 0, 9, 10)]}))
    add_shapes(layout, layout.create_cell("far"), merge(tie(), {ACTIV: [(17, 0, 27, 10)]}))
    path = tmp_path / "two.gds"
    layout.write(str(path))

    result = run_script(path)
    assert result.returncode != 0
    assert "several top cells (far, near)" in result.stderr

    result = run_script(path, "--cell", "missing")
    assert result.returncode != 0
    assert "no cell named missing" in result.stderr

    values, _ = run(path, "near")
    assert_distance(values, 7.0)
    values, _ = run(path, "far")
    assert_distance(values, 25.0)
