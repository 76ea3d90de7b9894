"""The few drawing helpers that the layout scripts share: the kit's PCells, via arrays and labels.

It holds no placement and no routing; each script places its own devices and wires.
"""
import math
import os
import sys
from pathlib import Path

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

import pya  # noqa: E402,F401  the kit's PCell library loads through pya
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

GRID = 0.005
LAYERS = {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Via1": (19, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
          "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal1.text": (8, 25),
          "Metal2.text": (10, 25), "Metal3.text": (30, 25), "Metal4.text": (50, 25), "Metal5.text": (67, 25),
          "TopMetal1.text": (126, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
# cut size, space and metal enclosure, um
VIA_RULES = {"Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05), "Via3": (0.19, 0.29, 0.05),
             "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.1)}


def snap(value):
    return round(value / GRID) * GRID


def via_array(via, rect, limit=10):
    """the cuts of one via layer that fit in rect, centred, at most limit a side"""
    size, space, enclosure = VIA_RULES[via]
    x1, y1, x2, y2 = rect
    counts = [max(0, min(limit, math.floor((length - 2 * enclosure + space) / (size + space) + 1e-6)))
              for length in (x2 - x1, y2 - y1)]
    if not all(counts):
        raise ValueError(f"no {via} fits in {rect}")
    pitch = size + space
    start = [(a + b) / 2 - (count * pitch - space) / 2 for a, b, count in ((x1, x2, counts[0]), (y1, y2, counts[1]))]
    return [(start[0] + i * pitch, start[1] + j * pitch, start[0] + i * pitch + size, start[1] + j * pitch + size)
            for i in range(counts[0]) for j in range(counts[1])]


def pin_boxes(layout, index, layer):
    """the boxes that a cell draws on one layer, texts left out"""
    found, shapes = [], layout.cell(index).begin_shapes_rec(layout.layer(*layer))
    while not shapes.at_end():
        if not shapes.shape().is_text():
            found.append(shapes.shape().bbox().transformed(shapes.trans()).to_dtype(layout.dbu))
        shapes.next()
    return found


def pcell(layout, name, params):
    """the index of a variant of one of the kit's PCells"""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise ValueError(f"the kit has no PCell {name}")
    return cell.cell_index()


def label(layout, cell, layer, x, y, text):
    """a net's name as text on a metal's label datatype"""
    cell.shapes(layout.layer(*LAYERS[layer + ".text"])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def box(layout, cell, layer, rect):
    """one rectangle, snapped to the grid; a via cut keeps its exact size"""
    x1, y1, x2, y2 = rect
    if layer in VIA_RULES:
        x1, y1 = snap(x1), snap(y1)
        x2, y2 = x1 + VIA_RULES[layer][0], y1 + VIA_RULES[layer][0]
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*map(snap, (x1, y1, x2, y2))))


def via_stack(bottom, top, rect):
    """the metals from bottom to top over rect and the cuts between them, as (layer, rect)"""
    metals = METALS[METALS.index(bottom):METALS.index(top) + 1]
    shapes = [(metal, rect) for metal in metals]
    for metal in metals[:-1]:
        shapes += [(VIAS[metal], cut) for cut in via_array(VIAS[metal], rect)]
    return shapes


# typical sheet resistance in ohm/sq, from the kit's libs.tech/parasitics/itf/sg13g2_typ.itf
SHEET_OHMS = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088, "TopMetal1": 0.018}


def strap_resistance(widths, taps, feed):
    """a straight strap of the metals in widths (um), joined along its length, fed at x = feed, with an equal current
    drawn at every tap x (um): ohm from the feed to the farthest tap, the largest drop per ampere fed, and the
    effective series ohm, which is the mean drop per ampere"""
    if not taps:
        raise ValueError("a strap needs at least one tap")
    per_um = 1.0 / sum(width / SHEET_OHMS[metal] for metal, width in widths.items())
    drops = []
    for side in ([x - feed for x in taps if x >= feed], [feed - x for x in taps if x < feed]):
        reach, drop = 0.0, 0.0
        for k, distance in enumerate(sorted(side)):
            drop += per_um * (distance - reach) * (len(side) - k) / len(taps)
            reach = distance
            drops.append(drop)
    return per_um * max(abs(x - feed) for x in taps), max(drops), sum(drops) / len(drops)


def check_wide_spaces(layout, cell):
    """the wide-line spaces of the whole cell, as layout/rule_margins.py measures them, before anything is written"""
    import rule_margins
    for rule in rule_margins.SPACE_RULES:
        index = layout.find_layer(*rule_margins.METALS[rule.layer])
        if index is None:
            continue
        space = rule_margins.least_space(db.Region(cell.begin_shapes_rec(index)), rule, layout.dbu)
        if space.least_um is not None and space.least_um < rule.space_um - 1e-6:
            raise ValueError(f"{rule.name}: a space of {space.least_um:.3f} um beside a wide line, "
                             f"under the {rule.space_um:g} um of the rule")


def write_png(gds, path, box, width):
    """a picture of the layout, width pixels wide, in the kit's layer colours"""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KLAYOUT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), width, max(200, round(width * box.height() / box.width())))
