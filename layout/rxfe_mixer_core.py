#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

import klayout.db as db  # noqa: E402
from kitdraw import LAYERS, box, check_wide_spaces, label, pcell, pin_boxes, via_stack, write_png  # noqa: E402

TOP = "rxfe_mixer_core"
GDS = ROOT / "build" / "gds" / "rxfe_mixer_core.gds"
PNG = ROOT / "doc" / "layout_mixer_core.png"

# least space between two nets, um
SPACES = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64}

# the right half names the nets of q5, xclo5, xrshn, q6 and the legs d to f; the left half is its mirror image
LEFT = {"ifn": "ifp", "b5": "b4", "lon": "lop", "shn": "shp", "xq6b": "vblo",
        "e3d": "e3c", "e3e": "e3b", "e3f": "e3a"}
RIGHT = {"xq6b": "in"}
INNER = {"tail": "xmixer", "q3b": "xmixer", "b4": "xmixer", "b5": "xmixer", "rangeb": "xmixer", "shp": "xmixer",
         "shn": "xmixer", "ifch": "xmixer", "e3a": "xmixer", "e3b": "xmixer", "e3c": "xmixer", "e3d": "xmixer",
         "e3e": "xmixer", "e3f": "xmixer", "emit": "xlobuf", "in": "xlobuf"}

# rows and rails, um
LEG_X = (7.5, 21.5, 35.5)  # centres of the q3 legs
GND_STRAP = (-14.6, -12.6)
RANGEB = (-5.35, -4.95)
Q3B_STRAP = (-2.85, -2.05)
TAIL_STRAP = (4.0, 7.5)
PAIR = (4.0, 12.0)  # origin of q5
IF_LINE = (16.0, 17.2)
B_LINE = (9.15, 10.6)
LO_CAP = (9.0, 21.0)  # xclo5
LO_PAIR = (4.0, 47.0)  # origin of q6, mirrored so that its collector faces the lo cap
EMIT_BAR = (50.5, 53.5)
GND_RAIL = (59.0, 61.0)
VCC_RAIL = (62.5, 65.5)
GND_TRUNK = (94.0, 97.0)
VCC_TRUNK = (98.6, 101.6)
IF_CAP = (44.0, -20.0)  # xcifn
VCC_BUS = (-33.5, -31.5)
GND_BUS = (-38.5, -36.5)
INVERTER = 21.0  # x of the range inverter's nmos
RANGEB_X = 16.8  # the rangeb riser between the first two right legs


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(TOP)
        self.shapes = []  # (layer, db.DBox, net or None)
        self.labels = []  # (layer, x, y, text)


class Frame:
    """draws in local coordinates through a transformation, and renames nets on the way"""

    def __init__(self, drawing, trans=None, nets=None):
        self.drawing, self.trans, self.nets = drawing, trans or db.DTrans(), nets or {}

    def sub(self, trans):
        return Frame(self.drawing, self.trans * trans, self.nets)

    def net(self, name):
        return self.nets.get(name, name) if name else None

    def world(self, rect):
        return db.DBox(*rect).transformed(self.trans)

    def rect(self, layer, rect, net=None):
        self.drawing.shapes.append((layer, self.world(rect), self.net(net)))

    def stack(self, bottom, top, rect, net):
        world = self.world(rect)
        for layer, shape in via_stack(bottom, top, (world.left, world.bottom, world.right, world.top)):
            self.drawing.shapes.append((layer, db.DBox(*shape), self.net(net) if layer in SPACES else None))

    def inst(self, index, trans=None):
        self.drawing.cell.insert(db.DCellInstArray(index, self.trans * (trans or db.DTrans())))

    def label(self, layer, x, y, text):
        point = self.trans * db.DPoint(x, y)
        self.drawing.labels.append((layer, point.x, point.y, self.net(text)))


def local(trans, rect):
    box_ = db.DBox(*rect).transformed(trans)
    return (box_.left, box_.bottom, box_.right, box_.top)


# devices, each drawn about its own origin; they return their pads in the caller's coordinates

def npn(f, x, y, nx, nets, flip=False):
    """collector pad above the device, base pad below its far end, emitter on Metal3 over its strip"""
    trans = db.DTrans(0, flip, x, y)
    g = f.sub(trans)
    g.inst(pcell(f.drawing.layout, "npn13G2", {"Nx": nx}))
    collector, base, emitter = nets
    left, right = -0.925, 1.85 * (nx - 1) + 0.925
    g.rect("Metal1", (left, 1.02, right, 2.6), collector)
    g.stack("Metal1", "Metal3", (left, 1.8, right, 2.6), collector)
    g.rect("Metal1", (right - 1.8, -2.85, right + 0.05, -1.02), base)
    g.stack("Metal1", "Metal3", (right - 1.8, -2.85, right + 0.05, -2.05), base)
    g.stack("Metal2", "Metal3", (left, -0.785, right, 0.77), emitter)
    return {"c": local(trans, (left, 1.8, right, 2.6)), "b": local(trans, (right - 1.8, -2.85, right + 0.05, -2.05)),
            "e": local(trans, (left, -0.785, right - 2.4, 0.77))}


def resistor(f, model, w, l, x, y, nets, rotation=0):
    """pads beyond both ends, the first net at the end nearer the origin"""
    trans = db.DTrans(rotation, False, x, y)
    g = f.sub(trans)
    index = pcell(f.drawing.layout, model, {"w": f"{w}u", "l": f"{l}u"})
    g.inst(index)
    ends = sorted(pin_boxes(f.drawing.layout, index, (8, 2)), key=lambda b: b.center().y)
    pads = []
    for end, net, outward in zip(ends, nets, (-1, 1)):
        pad = (end.left, end.bottom - 0.8, end.right, end.top) if outward < 0 else \
            (end.left, end.bottom, end.right, end.top + 0.8)
        g.stack("Metal1", "Metal3", pad, net)
        pads.append(local(trans, pad))
    return pads


def mos(f, model, w, l, ng, x, y, nets, rotation=0, tie=None):
    """gate pad at the top left, drains joined above the gate bar, sources below; a pmos gets a tie at tie"""
    trans = db.DTrans(rotation, False, x, y)
    g = f.sub(trans)
    layout = f.drawing.layout
    pmos = model == "pmos"
    index = pcell(layout, model, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
    g.inst(index)
    strips = sorted({(round(b.left, 3), round(b.right, 3)) for b in pin_boxes(layout, index, (8, 0))})
    gates = sorted({(round(b.left, 3), round(b.right, 3)) for b in pin_boxes(layout, index, (5, 0))})
    if len(strips) != ng + 1 or len(gates) != ng:
        raise ValueError(f"the {model} PCell drew {len(strips)} strips and {len(gates)} gates for ng={ng}")
    finger = w / ng
    drain, gate, source = nets

    g.rect("GatPoly", (-0.62, finger + 0.10, gates[-1][1], finger + 0.40))
    g.rect("Cont", (-0.55, finger + 0.17, -0.39, finger + 0.33))
    g.rect("Metal1", (-0.60, finger + 0.10, -0.34, finger + 0.40), gate)
    gate_pad = (-0.74, finger + 0.05, -0.34, finger + 0.45)
    g.stack("Metal1", "Metal3", gate_pad, gate)

    sources, drains = strips[0::2], strips[1::2]
    for x1, x2 in sources:
        g.rect("Metal1", (x1, -0.3, x2, 0.2), source)
    source_pad = (sources[0][0], -1.1, max(sources[-1][1], sources[0][0] + 0.6), -0.3)
    g.rect("Metal1", source_pad, source)
    g.stack("Metal1", "Metal3", source_pad, source)
    for x1, x2 in drains:
        g.rect("Metal1", (x1, finger - 0.2, x2, finger + 0.6), drain)
    drain_pad = (drains[0][0], finger + 0.6, max(drains[-1][1], drains[0][0] + 0.6), finger + 1.4)
    g.rect("Metal1", drain_pad, drain)
    g.stack("Metal1", "Metal3", drain_pad, drain)
    pads = {"d": local(trans, drain_pad), "g": local(trans, gate_pad), "s": local(trans, source_pad)}

    if pmos:
        # the deck grows nBuLay 1 um inside a wide well, so the well clears the tie's own nBuLay by more than that
        tx, ty = tie
        g.inst(pcell(layout, "ntap1", {"w": "1u", "l": "1u"}), db.DTrans(tx, ty))
        tie_pad = (tx + 0.3, ty + 0.3, tx + 0.7, ty + 0.7)
        g.stack("Metal1", "Metal3", tie_pad, "vcc")
        active = db.DBox(0, 0, gates[-1][1] + 0.34, finger).enlarged(0.31, 0.31)
        well = active + db.DBox(tx, ty, tx + 1, ty + 1).enlarged(1.6, 1.6)
        g.rect("NWell", (well.left, well.bottom, well.right, well.top))
        pads["tie"] = local(trans, tie_pad)
    return pads


def ptap(f, x, y, top="Metal3"):
    f.inst(pcell(f.drawing.layout, "ptap1", {"w": "0.78u", "l": "0.78u"}), db.DTrans(x, y))
    pad = (x + 0.19, y + 0.19, x + 0.59, y + 0.59)
    f.stack("Metal1", top, pad, "gnd")
    return pad


def edge(w, l, side, p, half, near, far):
    """a rectangle across one edge of a w x l plate, centred at p along it, from near to far beyond it"""
    return {"N": (p - half, l + near, p + half, l + far), "S": (p - half, -far, p + half, -near),
            "E": (w + near, p - half, w + far, p + half), "W": (-far, p - half, -near, p + half)}[side]


def cap(f, w, l, x, y, nets, top_tap=None, bottom_tap=None, down_to="Metal3"):
    """cmim with its top plate brought out on TopMetal1 to a Metal5 island and its bottom plate tapped beside it"""
    trans = db.DTrans(x, y)
    g = f.sub(trans)
    g.inst(pcell(f.drawing.layout, "cmim", {"w": f"{w}u", "l": f"{l}u"}))
    top, bottom = nets
    g.rect("Metal5", (-0.6, -0.6, w + 0.6, l + 0.6), bottom)
    g.rect("TopMetal1", (0.55, 0.55, w - 0.55, l - 0.55), top)
    pads = {}
    if top_tap:
        side, p = top_tap
        g.rect("TopMetal1", edge(w, l, side, p, 1.0, -1.5, 2.9), top)
        island = edge(w, l, side, p, 0.7, 1.2, 2.6)
        g.rect("Metal5", island, top)
        g.rect("TopVia1", edge(w, l, side, p, 0.21, 1.69, 2.11))
        g.stack(down_to, "Metal5", island, top)
        pads["top"] = local(trans, island)
    if bottom_tap:
        side, p = bottom_tap
        g.rect("Metal5", edge(w, l, side, p, 0.7, 0.0, 2.6), bottom)
        island = edge(w, l, side, p, 0.7, 1.2, 2.6)
        g.stack(down_to, "Metal5", island, bottom)
        pads["bottom"] = local(trans, island)
    return pads


def via(f, bottom, top, rect, net):
    f.stack(bottom, top, rect, net)


# the two halves

def half(f):
    """the right half: legs d to f, q5, its lo cap, feed and shunt resistor, q6 and the ifn tank capacitor"""
    # q3 legs: emitter into its rsil and the lp shorting nmos below it
    for k, xc in enumerate(LEG_X):
        net = f"e3{'def'[k]}"
        x0 = xc - 2.775
        pads = npn(f, x0, 0.0, 4, ("tail", "q3b", net))
        c, b, e = pads["c"], pads["b"], pads["e"]
        f.rect("Metal3", (c[0], c[1], c[2], TAIL_STRAP[0] + 1.2), "tail")
        via(f, "Metal3", "Metal4", (c[0], TAIL_STRAP[0], c[2], TAIL_STRAP[0] + 1.2), "tail")
        via(f, "Metal3", "Metal4", b, "q3b")
        f.rect("Metal3", (e[0], -4.4, e[2], e[3]), net)
        switch = mos(f, "nmos", 40, 0.13, 8, x0 - 0.3, -10.4, (net, "rangeb", "gnd"))
        ends = resistor(f, "rsil", 1, 7.6, x0 + 5.28, -12.47, ("gnd", net))
        d, s, gate = switch["d"], switch["s"], switch["g"]
        f.rect("Metal3", (d[0], d[1], ends[1][2], d[3]), net)
        f.label("Metal3", (d[0] + d[2]) / 2, (d[1] + d[3]) / 2, net)
        via(f, "Metal3", "Metal4", gate, "rangeb")
        f.rect("Metal3", (s[0], GND_STRAP[0] + 1.0, s[2], s[3]), "gnd")
        via(f, "Metal3", "Metal4", (s[0], GND_STRAP[0] + 1.0, s[2], GND_STRAP[1]), "gnd")
        via(f, "Metal3", "Metal4", (ends[0][0], GND_STRAP[0] + 1.0, ends[0][2], GND_STRAP[1]), "gnd")
        ptap(f, xc - 0.39, -14.0)
    last = LEG_X[-1] - 2.775
    f.rect("Metal4", (0.0, GND_STRAP[0], GND_TRUNK[1], GND_STRAP[1]), "gnd")
    f.rect("Metal4", (0.0, RANGEB[0], last + 6.525, RANGEB[1]), "rangeb")
    f.rect("Metal4", (0.0, Q3B_STRAP[0], last + 6.525, Q3B_STRAP[1]), "q3b")
    f.rect("Metal4", (0.0, TAIL_STRAP[0], last + 6.475, TAIL_STRAP[1]), "tail")

    # switching pair
    x0, y0 = PAIR
    pads = npn(f, x0, y0, 3, ("ifn", "b5", "tail"))
    c, b, e = pads["c"], pads["b"], pads["e"]
    f.rect("Metal3", (e[0], TAIL_STRAP[1] - 1.2, e[2], e[3]), "tail")
    via(f, "Metal3", "Metal4", (e[0], TAIL_STRAP[1] - 1.2, e[2], TAIL_STRAP[1]), "tail")
    f.rect("Metal3", (c[0], c[1], c[2], IF_LINE[1]), "ifn")
    via(f, "Metal3", "Metal4", (c[0], IF_LINE[0], c[2], IF_LINE[1]), "ifn")

    # if tank capacitor, top plate on the if line, bottom plate up to the vcc rail
    cx, cy = IF_CAP
    tank = cap(f, 48, 48, cx, cy, ("ifn", "vcc"), ("W", IF_LINE[0] + 0.6 - cy), ("N", 24.0), down_to="Metal3")
    f.rect("Metal4", (c[0], IF_LINE[0], tank["top"][2], IF_LINE[1]), "ifn")
    f.label("Metal4", 30.0, sum(IF_LINE) / 2, "ifn")
    t = tank["bottom"]
    f.rect("Metal3", (t[0], t[1], t[2], VCC_RAIL[1]), "vcc")
    via(f, "Metal3", "Metal4", (t[0], VCC_RAIL[0], t[2], VCC_RAIL[1]), "vcc")

    # hl shunt resistor between the if line and the pmos on the centre line
    ends = resistor(f, "rppd", 4, 0.5, 9.5, 17.5, ("ifn", "shn"))
    via(f, "Metal3", "Metal4", (ends[0][0], ends[0][1], ends[0][2], IF_LINE[1]), "ifn")
    f.rect("Metal3", (2.35, ends[1][1], ends[1][2], ends[1][3]), "shn")

    # lo coupling cap: bottom plate to the switch base and its feed, top plate straight up to the lo buffer
    lx, ly = LO_CAP
    lo = cap(f, 20, 20, lx, ly, ("lon", "b5"), ("N", 1.3), ("S", 6.7))
    p = lo["bottom"]
    f.rect("Metal3", (p[0], B_LINE[0], p[2], p[3]), "b5")
    via(f, "Metal3", "Metal4", (p[0], B_LINE[0], p[2], B_LINE[1]), "b5")
    via(f, "Metal3", "Metal4", (b[0], b[1], b[2], b[3]), "b5")
    f.rect("Metal4", (b[0], B_LINE[0], 33.0, B_LINE[1]), "b5")
    f.label("Metal4", 20.0, sum(B_LINE) / 2, "b5")
    feed = resistor(f, "rppd", 1, 29, 32.0, 11.0, ("b5", "vcc"))
    via(f, "Metal3", "Metal4", (feed[0][0], feed[0][1], feed[0][2], B_LINE[1]), "b5")
    f.rect("Metal3", (feed[1][0], feed[1][1], feed[1][2], VCC_RAIL[1]), "vcc")
    via(f, "Metal3", "Metal4", (feed[1][0], VCC_RAIL[0], feed[1][2], VCC_RAIL[1]), "vcc")

    # lo buffer device, collector down to the lo cap
    x0, y0 = LO_PAIR
    pads = npn(f, x0, y0, 4, ("lon", "xq6b", "emit"), flip=True)
    c, b, e = pads["c"], pads["b"], pads["e"]
    top = lo["top"]
    f.rect("Metal3", (top[0], top[1], c[2], c[3]), "lon")
    f.label("Metal3", (c[0] + c[2]) / 2, (c[1] + c[3]) / 2, "lon")
    f.rect("Metal3", (e[0], e[1], e[2], EMIT_BAR[0] + 1.0), "emit")
    via(f, "Metal3", "Metal4", (e[0], EMIT_BAR[0], e[2], EMIT_BAR[0] + 1.0), "emit")
    f.rect("Metal4", (0.0, EMIT_BAR[0], e[2], EMIT_BAR[1]), "emit")
    f.rect("Metal3", (b[0], b[1], b[2], 71.5), "xq6b")
    via(f, "Metal3", "Metal4", (b[0], 70.0, b[2], 71.5), "xq6b")
    f.rect("Metal3", (c[2], c[1], 14.0, c[3]), "lon")

    # rails and trunks
    f.rect("Metal4", (0.0, GND_RAIL[0], GND_TRUNK[1], GND_RAIL[1]), "gnd")
    f.rect("Metal4", (0.0, VCC_RAIL[0], VCC_TRUNK[1], VCC_RAIL[1]), "vcc")
    f.rect("Metal3", (GND_TRUNK[0], GND_BUS[0] - 6.0, GND_TRUNK[1], GND_RAIL[1]), "gnd")
    f.rect("Metal3", (VCC_TRUNK[0], VCC_BUS[0], VCC_TRUNK[1], VCC_RAIL[1]), "vcc")
    for y1, y2 in (GND_RAIL, GND_STRAP, GND_BUS):
        via(f, "Metal3", "Metal4", (GND_TRUNK[0], y1, GND_TRUNK[1], y2), "gnd")
    for y1, y2 in (VCC_RAIL, VCC_BUS):
        via(f, "Metal3", "Metal4", (VCC_TRUNK[0], y1, VCC_TRUNK[1], y2), "vcc")


def centre(f):
    """devices on the centre line: the hl shunt pmos, the lo buffer tail and the termination"""
    # hl shunt, turned so that its drains face xrshp and its sources xrshn; its well tie feeds up on Metal5
    pads = mos(f, "pmos", 12, 0.13, 4, 1.65, 18.2, ("shp", "rangeb", "shn"), rotation=1, tie=(3.54, 1.15))
    d, s, g, t = pads["d"], pads["s"], pads["g"], pads["tie"]
    f.rect("Metal3", (s[0], s[1], s[2], s[3]), "shn")
    f.rect("Metal3", (-2.0, RANGEB[0], -1.6, g[3]), "rangeb")
    f.rect("Metal3", (-2.0, g[1], g[2], g[3]), "rangeb")
    via(f, "Metal3", "Metal4", (-2.0, RANGEB[0], -1.6, RANGEB[1]), "rangeb")
    via(f, "Metal3", "Metal5", t, "vcc")
    f.rect("Metal5", (t[0], t[1], t[2], VCC_RAIL[1]), "vcc")
    via(f, "Metal4", "Metal5", (t[0], VCC_RAIL[0], t[2], VCC_RAIL[1]), "vcc")

    # lo buffer tail
    ends = resistor(f, "rppd", 8, 5.4, -4.0, 53.53, ("emit", "gnd"))
    via(f, "Metal3", "Metal4", ends[0], "emit")
    via(f, "Metal3", "Metal4", ends[1], "gnd")
    f.label("Metal4", 6.0, sum(EMIT_BAR) / 2, "emit")

    # termination from the driven base to vblo, on the lines that join the two bases to their caps
    ends = resistor(f, "rppd", 8, 1.27, 0.635, 68.0, ("in", "vblo"), rotation=1)
    for pad, net, side in zip(ends, ("in", "vblo"), (1, -1)):
        via(f, "Metal3", "Metal4", pad, net)
    f.rect("Metal4", (ends[0][0], 70.0, 15.7, 71.5), "in")
    f.rect("Metal4", (-16.7, 70.0, ends[1][2], 71.5), "vblo")
    f.label("Metal4", -12.0, 70.75, "vblo")
    f.label("Metal4", 12.0, 70.75, "in")


def top_caps(f):
    """lo input block and the vblo decoupling above the rails"""
    pads = cap(f, 45, 45, 14.0, 72.0, ("loin", "in"), None, ("S", 1.0), down_to="Metal4")
    f.label("TopMetal1", 36.5, 94.5, "loin")
    pads = cap(f, 70, 70, -84.0, 72.0, ("vblo", "gnd"), ("S", 68.0), ("W", 10.0), down_to="Metal4")
    p = pads["bottom"]
    f.rect("Metal4", (-GND_TRUNK[1], p[1], p[2], p[3]), "gnd")
    f.rect("Metal3", (-GND_TRUNK[1], GND_RAIL[0], -GND_TRUNK[0], p[3]), "gnd")
    via(f, "Metal3", "Metal4", (-GND_TRUNK[1], p[1], -GND_TRUNK[0], p[3]), "gnd")


def if_common(f):
    """range inverter, the if common-mode feed and its hl branch, below the legs on the right"""
    x0 = INVERTER

    # inverter, its drains up to the legs' rangeb line
    n = mos(f, "nmos", 0.5, 0.13, 1, x0, -30.0, ("rangeb", "range", "gnd"))
    p = mos(f, "pmos", 1, 0.13, 1, x0 + 5.0, -30.5, ("rangeb", "range", "vcc"), tie=(2.4, -0.5))
    ptap(f, x0, -34.9)
    f.rect("Metal3", (n["s"][0], GND_BUS[0], n["s"][2], n["s"][3]), "gnd")
    via(f, "Metal3", "Metal4", (n["s"][0], GND_BUS[0], n["s"][2], GND_BUS[1]), "gnd")
    for pad in (p["s"], p["tie"]):
        f.rect("Metal3", (pad[0], VCC_BUS[0], pad[2], pad[3]), "vcc")
        via(f, "Metal3", "Metal4", (pad[0], VCC_BUS[0], pad[2], VCC_BUS[1]), "vcc")
    via(f, "Metal3", "Metal4", n["g"], "range")
    via(f, "Metal3", "Metal4", p["g"], "range")
    f.rect("Metal4", (n["g"][0] - 3.0, n["g"][1], p["g"][2], p["g"][3]), "range")
    f.label("Metal4", n["g"][0] - 2.0, (n["g"][1] + n["g"][3]) / 2, "range")
    joint = (n["d"][0], n["d"][1] + 0.4, p["d"][2], n["d"][3] + 0.4)
    f.rect("Metal3", joint, "rangeb")
    via(f, "Metal3", "Metal4", (n["d"][0], joint[1], n["d"][2], joint[3]), "rangeb")
    f.rect("Metal4", (RANGEB_X, joint[1], n["d"][2], joint[3]), "rangeb")
    f.rect("Metal3", (RANGEB_X, joint[1], RANGEB_X + 0.4, RANGEB[1]), "rangeb")
    via(f, "Metal3", "Metal4", (RANGEB_X, joint[1], RANGEB_X + 0.4, joint[3]), "rangeb")
    via(f, "Metal3", "Metal4", (RANGEB_X, RANGEB[0], RANGEB_X + 0.4, RANGEB[1]), "rangeb")

    # hl branch of the feed, its gate from the inverter
    m = mos(f, "pmos", 40, 0.13, 8, x0 + 12.0, -30.0, ("ifch", "rangeb", "vcc"), tie=(5.9, 1.0))
    for pad in (m["s"], m["tie"]):
        f.rect("Metal3", (pad[0], VCC_BUS[0], pad[2], pad[3]), "vcc")
        via(f, "Metal3", "Metal4", (pad[0], VCC_BUS[0], pad[2], VCC_BUS[1]), "vcc")
    f.rect("Metal3", (p["d"][0], p["d"][1], p["d"][2], m["g"][3]), "rangeb")
    via(f, "Metal3", "Metal4", (p["d"][0], m["g"][1], p["d"][2], m["g"][3]), "rangeb")
    via(f, "Metal3", "Metal4", m["g"], "rangeb")
    f.rect("Metal4", (p["d"][0], m["g"][1], m["g"][2], m["g"][3]), "rangeb")

    branch = resistor(f, "rppd", 4, 1.9, x0 + 12.6, -22.07, ("ifch", "ifc"))
    f.rect("Metal3", (branch[0][0], m["d"][3] - 0.3, branch[0][2], branch[0][1] + 0.3), "ifch")
    f.label("Metal3", (branch[0][0] + branch[0][2]) / 2, (branch[0][1] + branch[0][3]) / 2, "ifch")
    feed = resistor(f, "rppd", 4, 2.2, x0 + 19.0, -22.37, ("vcc", "ifc"))
    f.rect("Metal3", (feed[0][0], VCC_BUS[0], feed[0][2], feed[0][3]), "vcc")
    via(f, "Metal3", "Metal4", (feed[0][0], VCC_BUS[0], feed[0][2], VCC_BUS[1]), "vcc")

    # common-mode return
    pads = cap(f, 40, 40, 48.0, -72.0, ("ifc", "gnd"), ("N", 2.0), ("E", 30.0))
    t, b = pads["top"], pads["bottom"]
    f.rect("Metal3", (branch[1][0], branch[1][1], t[2], branch[1][3]), "ifc")
    f.rect("Metal3", (t[0], t[1], t[2], branch[1][3]), "ifc")
    f.label("Metal3", (t[0] + t[2]) / 2, (branch[1][1] + branch[1][3]) / 2, "ifc")
    f.rect("Metal4", (b[0], b[1], GND_TRUNK[1], b[3]), "gnd")
    via(f, "Metal3", "Metal4", (GND_TRUNK[0], b[1], GND_TRUNK[1], b[3]), "gnd")
    f.rect("Metal4", (x0 - 1.5, VCC_BUS[0], VCC_TRUNK[1], VCC_BUS[1]), "vcc")
    f.rect("Metal4", (x0 - 1.5, GND_BUS[0], GND_TRUNK[1], GND_BUS[1]), "gnd")


def rf_input(f):
    """the two coupling caps below the left legs, rf on the lower one's top plate and rfsh between them,
    and the base feed from vb"""
    upper = cap(f, 52, 52, -60.0, -80.0, ("rfsh", "q3b"), ("S", 26.0), ("N", 45.5))
    f.label("TopMetal1", -34.0, -54.0, "rfsh")
    p = upper["bottom"]
    f.rect("Metal3", (p[0], p[1], p[2], Q3B_STRAP[1]), "q3b")
    via(f, "Metal3", "Metal4", (p[0], Q3B_STRAP[0], p[2], Q3B_STRAP[1]), "q3b")
    f.label("Metal4", -20.0, sum(Q3B_STRAP) / 2, "q3b")

    # the lower cap's bottom plate reaches up to the island of the upper one's top plate
    cap(f, 31.6, 31.6, -60.0, -116.6, ("rf", "rfsh"))
    f.label("TopMetal1", -34.0, -111.0, "rf")
    t = upper["top"]
    f.rect("Metal5", (t[0], -85.0 + 0.6, t[2], t[3]), "rfsh")

    ends = resistor(f, "rppd", 1, 51, -16.4, -22.4, ("q3b", "vb"), rotation=1)
    f.rect("Metal3", (ends[0][0], ends[0][1], p[2], ends[0][3]), "q3b")
    f.label("Metal3", (ends[1][0] + ends[1][2]) / 2, (ends[1][1] + ends[1][3]) / 2, "vb")


def draw():
    drawing = Drawing()
    right = Frame(drawing, nets=RIGHT)
    left = Frame(drawing, db.DTrans(db.DTrans.M90), LEFT)
    half(right)
    half(left)
    middle = Frame(drawing)
    centre(middle)
    top_caps(middle)
    if_common(middle)
    rf_input(middle)

    # lo buffer loads, unequal, beside the devices
    ends = resistor(middle, "rppd", 4, 3, 13.5, 45.63, ("lon", "vcc"))
    middle.rect("Metal3", (ends[1][0], ends[1][1], ends[1][2], VCC_RAIL[1]), "vcc")
    via(middle, "Metal3", "Metal4", (ends[1][0], VCC_RAIL[0], ends[1][2], VCC_RAIL[1]), "vcc")
    ends = resistor(middle, "rppd", 4, 6.2, -17.5, 45.63, ("lop", "vcc"))
    middle.rect("Metal3", (ends[1][0], ends[1][1], ends[1][2], VCC_RAIL[1]), "vcc")
    via(middle, "Metal3", "Metal4", (ends[1][0], VCC_RAIL[0], ends[1][2], VCC_RAIL[1]), "vcc")

    middle.label("Metal4", 80.0, sum(VCC_RAIL) / 2, "vcc")
    middle.label("Metal4", 80.0, sum(GND_RAIL) / 2, "gnd")
    middle.label("Metal4", -30.0, sum(TAIL_STRAP) / 2, "tail")
    return drawing


def check_nets(shapes):
    """no two nets touch or come closer than their layer's space"""
    for layer, space in SPACES.items():
        by_net = {}
        for name, shape, net in shapes:
            if name == layer and net is not None:
                by_net.setdefault(net, db.Region()).insert(shape.to_itype(0.001))
        grown = {net: region.merged().sized(round(space / 2 / 0.001) - 1) for net, region in by_net.items()}
        nets = sorted(grown)
        for i, net in enumerate(nets):
            for other in nets[i + 1:]:
                clash = grown[net] & grown[other]
                if not clash.is_empty():
                    raise ValueError(f"{layer}: {net} and {other} come closer than {space} um near "
                                     f"{clash.bbox().to_dtype(0.001)}")


def main():
    parser = argparse.ArgumentParser(description="draws rxfe_mixer_core")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--png", type=Path, default=PNG, help="picture of the layout, or none")
    args = parser.parse_args()
    drawing = draw()
    check_nets(drawing.shapes)
    layout, cell = drawing.layout, drawing.cell
    for layer, shape, _ in drawing.shapes:
        box(layout, cell, layer, (shape.left, shape.bottom, shape.right, shape.top))
    for layer, x, y, text in drawing.labels:
        name = text if text not in INNER else f"{INNER[text]}_{text}"
        label(layout, cell, layer, x, y, name)
    check_wide_spaces(layout, cell)

    args.gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.gds))
    if str(args.png) != "none":
        args.png.parent.mkdir(parents=True, exist_ok=True)
        write_png(args.gds, args.png, cell.dbbox(), 500)
    bbox = cell.dbbox()
    print(f"{TOP}: {bbox.width():.1f} x {bbox.height():.1f} um")
    print(f"wrote {args.gds}" + ("" if str(args.png) == "none" else f" and {args.png}"))


if __name__ == "__main__":
    sys.exit(main())
