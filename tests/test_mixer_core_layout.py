import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rxfe_mixer_core.py"
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)

# instance outlines of the mirrored groups, um
GROUPS = {
    "switch pair": (10.4, 7.11),
    "q3 legs": (12.25, 7.11),
    "lo caps": (21.2, 21.2),
    "if tank caps": (49.2, 49.2),
    "base feeds": (1.4, 30.22),
    "hl shunt resistors": (4.4, 1.72),
    "leg resistors": (1.36, 8.66),
}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("mixcore") / "rxfe_mixer_core.gds"
    subprocess.run([sys.executable, str(SCRIPT), "--gds", str(path), "--png", "none"], check=True,
                   capture_output=True, text=True)
    return path


def load(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cells()[0]


def outlines(layout, top, size):
    found = []
    for inst in top.each_inst():
        bbox = inst.dbbox()
        if abs(bbox.width() - size[0]) < 0.01 and abs(bbox.height() - size[1]) < 0.01:
            found.append(bbox)
    return found


def axis(layout, top):
    pair = outlines(layout, top, GROUPS["switch pair"])
    if len(pair) != 2:
        raise ValueError(f"{len(pair)} switch devices found, not 2")
    return (pair[0].center().x + pair[1].center().x) / 2


def line(layout, top, name):
    """the Metal3 piece that carries a net's label"""
    metal = db.Region(top.begin_shapes_rec(layout.layer(*METAL3))).merged()
    for shape in top.shapes(layout.layer(*METAL3_TEXT)).each():
        if shape.is_text() and shape.text.string == name:
            point = shape.text.trans.disp
            piece = metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            if not piece.is_empty():
                return piece
    raise ValueError(f"no Metal3 labelled {name}")


def asymmetries(path):
    layout, top = load(path)
    centre = axis(layout, top)
    mirror = db.DTrans(2, True, 2 * centre, 0)
    faults = []
    for group, size in GROUPS.items():
        boxes = outlines(layout, top, size)
        if len(boxes) < 2 or len(boxes) % 2:
            faults.append(f"{group}: {len(boxes)} devices")
            continue
        mirrored = sorted((round(b.transformed(mirror).left, 3), round(b.bottom, 3)) for b in boxes)
        drawn = sorted((round(b.left, 3), round(b.bottom, 3)) for b in boxes)
        if mirrored != drawn:
            faults.append(f"{group}: not mirrored about x = {centre:.3f}")
    lop, lon = line(layout, top, "lop"), line(layout, top, "lon")
    imirror = db.Trans(2, True, round(2 * centre / layout.dbu), 0)
    if not (lop.transformed(imirror) ^ lon).is_empty():
        faults.append("lo lines: lop is not the mirror image of lon")
    if lop.bbox().height() != lon.bbox().height() or lop.perimeter() != lon.perimeter():
        faults.append("lo lines: lengths differ")
    return faults


def shifted(path, folder, select, dx):
    layout, top = load(path)
    for inst in list(top.each_inst()):
        if select(inst):
            inst.transform(db.DTrans(dx, 0))
            break
    else:
        raise ValueError("nothing to shift")
    copy = folder / "shifted.gds"
    layout.write(str(copy))
    return copy


def test_drawn_core_is_mirrored(drawn):
    assert asymmetries(drawn) == []


def test_switch_pair_centre_line(drawn):
    layout, top = load(drawn)
    assert axis(layout, top) == pytest.approx(0.0, abs=1e-3)


def test_a_shifted_switch_is_found(drawn, tmp_path):
    def q5(inst):
        bbox = inst.dbbox()
        return abs(bbox.width() - 10.4) < 0.01 and bbox.center().x > 0

    # the shift moves the centre line, so the legs no longer sit about it
    faults = asymmetries(shifted(drawn, tmp_path, q5, 0.5))
    assert any(f.startswith("q3 legs: not mirrored") for f in faults)


def test_a_shifted_leg_is_found(drawn, tmp_path):
    def leg(inst):
        bbox = inst.dbbox()
        return abs(bbox.width() - 12.25) < 0.01 and bbox.center().x < 0

    assert any(f.startswith("q3 legs") for f in asymmetries(shifted(drawn, tmp_path, leg, -0.2)))


def test_a_longer_lo_line_is_found(drawn, tmp_path):
    layout, top = load(drawn)
    lon = line(layout, top, "lon").bbox()
    top.shapes(layout.layer(*METAL3)).insert(db.Box(lon.right - 400, lon.top - 10, lon.right, lon.top + 1500))
    copy = tmp_path / "longer.gds"
    layout.write(str(copy))
    assert any(f.startswith("lo lines") for f in asymmetries(copy))


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(Exception):
        asymmetries(tmp_path / "none.gds")
