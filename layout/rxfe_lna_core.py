#!/usr/bin/env python3
import argparse
import fnmatch
import json
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

import klayout.db as db  # noqa: E402
from kitdraw import (GRID, LAYERS, METALS, VIAS, VIA_RULES, box, check_wide_spaces, label, pcell,  # noqa: E402,F401
                     pin_boxes, snap, strap_resistance, via_array, write_png)

TOP = "rxfe_lna_core"
NETLISTS = [ROOT / "ip" / "rxfe_lna_core.spice", ROOT / "ip" / "rxfe_lna.spice", ROOT / "ip" / "rxfe_bias.spice"]
GDS = ROOT / "build" / "gds" / "rxfe_lna_core.gds"
PNG = ROOT / "doc" / "layout.png"
KIT_MODELS = {"npn13g2", "rppd", "rsil", "cap_cmim", "sg13_lv_nmos", "sg13_lv_pmos"}

# placement, bottom row first; a row lists instance names or patterns, and every device that no row names goes to the last
# the row marked block is drawn by rf_block with straps of its own
ROWS = [
    {"name": "rf", "block": True, "interleave": ["xlna.xq1*", "xbias.xqp*"], "dummy": {"Nx": 4}, "items": ["xlna.*"]},
    {"name": "replica string", "items": ["xbias.xrp1", "xbias.xrp2", "xbias.xrref", "xbias.xrne", "xbias.xrnf"]},
    {"name": "amplifier", "items": ["xbias.xqal1", "xbias.xqbl1", "xbias.xqbl2", "xbias.xqal2",
                                    "xbias.xqah1", "xbias.xqbh1", "xbias.xqbh2", "xbias.xqah2", "xbias.xq[ab]*",
                                    "xbias.xqc*", "xbias.xrz", "xbias.xrt*", "xbias.xmt[lh]"]},
    {"name": "trim", "units": [("xbias.xqf*", "xbias.xrf*"), ("xbias.xqt*", "xbias.xru*", "xbias.xmt[0-9]*")]},
    {"name": "reference", "items": ["xbias.xqr*", "xbias.xrr*", "xbias.xqlo", "xbias.xrelo", "xbias.xrblo",
                                    "xbias.xrl*", "xbias.xmi*"]},
    {"name": "bias caps", "items": ["xbias.xco1b", "xbias.xcm", "xbias.xcvb", "xbias.xcblo", "xbias.xc*"]},
    {"name": "other", "items": ["*"]},
]

# nets that carry the lna current; a collector fed from one of them joins it
HEAVY = {"vcclna", "lna_out", "emit"}
SUPPLY = {"gnd", "vcc"}
NAMED = ("xbias.",)  # inner nets that get a text label of their own
RF = {"rfin", "lgin", "base", "emit", "lna_out"}
# The replica's base: charge that a supply edge couples into it moves the replica alone, and the
# loop then sets Q1 wrong until the 80 kohm feed recovers, so it keeps the rf spacing.
QUIET = {"bp"}
# widths from the 2 mA/um of Metal2 to Metal5 and the 0.4 mA of a via in the kit's technology LEF
HEAVY_WIDTH = 5.0  # 10 mA
SUPPLY_WIDTH = 2.0
HEAVY_TAP = 2.0  # 16 vias for the 1.6 mA of a cascode device
TAP = 0.4
SPACE = 0.6  # every wide-line space on Metal2 to Metal5
RF_SPACE = 2.0
GAP = 1.2
# LU.b: ties at most 28 um apart, and at both ends of every run of n+ parts at most 10 um tall, leave every
# point of n+ within 18 um of one
TIE_SPAN = 28.0
N_PLUS_HEIGHT = 10.0
WELL_GAP = 3.0
MIM_AREA = 5000.0  # um2 per plate, under the kit's 5625

def microns(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[munpf])?", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the size {text}")
    scale = {"meg": 1e12, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6, "f": 1e-9, None: 1e6}[match[2]]
    return float(match[1]) * scale


# netlists

@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.lower().split()
            if words[0] == ".subckt":
                current = subcircuits[words[1]] = {"ports": [w for w in words[2:] if "=" not in w], "elements": []}
            elif words[0] == ".ends":
                current = None
            elif words[0].startswith("."):
                continue
            elif current is None:
                raise ValueError(f"{path.name}: {words[0]} lies outside a subcircuit")
            elif words[0].startswith("x"):
                nodes = [w for w in words[1:] if "=" not in w]
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                current["elements"].append((words[0], nodes[:-1], nodes[-1], params))
            else:
                raise ValueError(f"{path.name}: {words[0]} is no kit device, and the layout draws kit devices only")
    return subcircuits


def flatten(subcircuits, top):
    ports, devices = subcircuits[top]["ports"], []

    def walk(name, prefix, nets):
        for instance, nodes, model, params in subcircuits[name]["elements"]:
            joined = [nets.get(node, prefix + node) for node in nodes]
            if model in KIT_MODELS:
                copies = round(float(params.pop("m", "1")))
                devices.extend(Device(prefix + instance + (f"#m{n}" if n else ""), model, joined, params) for n in range(copies))
            elif model in subcircuits:
                walk(model, prefix + instance + ".", dict(zip(subcircuits[model]["ports"], joined)))
            else:
                raise ValueError(f"{prefix}{instance}: {model} is not defined")

    walk(top, "", {port: port for port in ports})
    return ports, devices


# geometry

@dataclass
class Tap:
    net: str
    x: float
    y: float
    width: float
    side: int = 1  # 1 to the channel above the row, -1 to the one below
    fixed: bool = False


@dataclass
class Part:
    name: str
    kind: str
    instances: list = field(default_factory=list)  # (cell index, db.Trans)
    shapes: list = field(default_factory=list)  # (layer name, (x1, y1, x2, y2))
    taps: list = field(default_factory=list)
    left: float = 0.0
    bottom: float = 0.0
    right: float = 0.0
    top: float = 0.0
    n_plus: bool = False
    well: bool = False
    wires: list = field(default_factory=list)  # (layer, rect, net), checked for spacing with the routing
    labels: list = field(default_factory=list)  # (layer, x, y, text)

    def add(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def wire(self, layer, x1, y1, x2, y2, net):
        self.add(layer, x1, y1, x2, y2)
        self.wires.append(self.shapes[-1] + (net,))

    def transform(self, rotation, mirror=False):
        """turns the part about its origin, in quarter turns, after an optional mirror at the x axis"""
        trans = db.DTrans(rotation, mirror, 0, 0)
        self.instances = [(index, db.Trans(rotation, mirror, 0, 0) * t) for index, t in self.instances]

        def turn(rect):
            box = db.DBox(*rect).transformed(trans)
            return (box.left, box.bottom, box.right, box.top)

        self.shapes = [(layer, turn(rect)) for layer, rect in self.shapes]
        self.wires = [(layer, turn(rect), net) for layer, rect, net in self.wires]
        for tap in self.taps:
            point = trans * db.DPoint(tap.x, tap.y)
            tap.x, tap.y = point.x, point.y
            tap.side = -tap.side if (trans * db.DVector(0, 1)).y < 0 else tap.side
        points = [(layer, trans * db.DPoint(x, y), text) for layer, x, y, text in self.labels]
        self.labels = [(layer, point.x, point.y, text) for layer, point, text in points]

    def stack(self, bottom_layer, x, y, width, height=None):
        """a via stack from bottom_layer to Metal3 centred on (x, y)"""
        height = height or width
        for metal in METALS[METALS.index(bottom_layer):METALS.index("Metal3") + 1]:
            self.add(metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        for metal in METALS[METALS.index(bottom_layer):METALS.index("Metal3")]:
            for rect in via_array(VIAS[metal], (x - width / 2, y - height / 2, x + width / 2, y + height / 2)):
                self.add(VIAS[metal], *rect)

    def frame(self, layout):
        boxes = [layout.cell(index).bbox().transformed(trans).to_dtype(layout.dbu) for index, trans in self.instances]
        boxes += [db.DBox(*rect) for _, rect in self.shapes]
        self.left = min(b.left for b in boxes)
        self.bottom = min(b.bottom for b in boxes)
        self.right = max(b.right for b in boxes)
        self.top = max(b.top for b in boxes)

    def move(self, dx, dy):
        shift = db.Trans(db.Vector(round(dx / GRID) * 5, round(dy / GRID) * 5))
        self.instances = [(index, shift * trans) for index, trans in self.instances]
        self.shapes = [(layer, (x1 + dx, y1 + dy, x2 + dx, y2 + dy)) for layer, (x1, y1, x2, y2) in self.shapes]
        self.wires = [(layer, (x1 + dx, y1 + dy, x2 + dx, y2 + dy), net) for layer, (x1, y1, x2, y2), net in self.wires]
        self.labels = [(layer, x + dx, y + dy, text) for layer, x, y, text in self.labels]
        for tap in self.taps:
            tap.x, tap.y = tap.x + dx, tap.y + dy
        self.left, self.right, self.bottom, self.top = self.left + dx, self.right + dx, self.bottom + dy, self.top + dy


class Drawer:
    def __init__(self, layout, heavy):
        self.layout, self.heavy = layout, heavy

    def tap_width(self, net):
        return HEAVY_TAP if net in self.heavy else TAP

    def pcell(self, name, params):
        return pcell(self.layout, name, params)

    def npn(self, name, nets, nx, dummy=False):
        part = Part(name, "npn", n_plus=True)
        index = self.pcell("npn13G2", {"Nx": nx})
        part.instances.append((index, db.Trans()))
        strips = sorted(pin_boxes(self.layout, index, (8, 2)), key=lambda b: b.center().y)
        base, collector = strips[0], strips[-1]
        emitter = pin_boxes(self.layout, index, (10, 2))[0]
        drawn = pin_boxes(self.layout, index, (10, 0))
        left = min(b.left for b in drawn + [collector, base])
        right = max(b.right for b in drawn + [collector, base])

        width = self.tap_width(nets[0])
        x = left - SPACE - width / 2
        part.add("Metal1", x - width / 2, collector.bottom, collector.left + 0.3, collector.bottom + max(width, collector.height()))
        part.stack("Metal1", x, collector.bottom + width / 2, width)
        part.taps.append(Tap(nets[0], x, collector.bottom + width / 2, width))

        width = self.tap_width(nets[1])
        x = right + SPACE + width / 2
        part.add("Metal1", base.right - 0.3, base.top - max(width, base.height()), x + width / 2, base.top)
        part.stack("Metal1", x, base.top - width / 2, width)
        part.taps.append(Tap(nets[1], x, base.top - width / 2, width, 1 if dummy else -1))

        width = self.tap_width(nets[2])
        x = emitter.center().x
        part.add("Metal3", x - width / 2, emitter.bottom, x + width / 2, emitter.top)
        for rect in via_array("Via2", (x - width / 2, emitter.bottom, x + width / 2, emitter.top)):
            part.add("Via2", *rect)
        part.taps.append(Tap(nets[2], x, emitter.center().y, width))
        return part

    def resistor(self, name, model, nets, w, l):
        part = Part(name, "resistor")
        index = self.pcell(model, {"w": f"{w}u", "l": f"{l}u"})
        body = db.Region(self.layout.cell(index).begin_shapes_rec(self.layout.layer(128, 0))).bbox().to_dtype(self.layout.dbu)
        if abs(body.width() - w) > 1e-3 or abs(body.height() - l) > 1e-3:
            # the PCell clamps sizes under the kit's minimum and says little, so the mismatch is reported here and lvs fails
            print(f"warning: {name}: {model} w={w} l={l} um is drawn {body.width():g} x {body.height():g} um, "
                  "the kit's smallest", file=sys.stderr)
        trans = db.Trans(db.Trans.R90, db.Vector(0, 0))
        part.instances.append((index, trans))
        ends = sorted((b.transformed(db.DCplxTrans(1, 90, False, 0, 0)) for b in pin_boxes(self.layout, index, (8, 2))),
                      key=lambda b: b.center().x)
        for end, net, side in zip(ends, nets, (-1, 1)):
            width = self.tap_width(net)
            edge = end.left if side < 0 else end.right
            x = edge + side * (0.1 + width / 2)
            y = end.center().y
            part.add("Metal1", edge - side * 0.1, y - width / 2, x + side * width / 2, y + width / 2)
            part.stack("Metal1", x, y, width)
            part.taps.append(Tap(net, x, y, width))
        return part

    def capacitor(self, name, nets, w, l):
        part = Part(name, "capacitor")
        index = self.pcell("cmim", {"w": f"{w}u", "l": f"{l}u"})
        part.instances.append((index, db.Trans()))
        if w < 8:
            raise ValueError(f"{name}: a plate {w} um wide leaves no room for both taps")
        top_plate, bottom_plate = nets
        plate_top = l + 0.6

        # bottom plate on Metal5, tapped at the top left
        width = max(self.tap_width(bottom_plate), 1.0)
        x = 0.6 + width / 2
        y = plate_top + 0.4 + width / 2
        part.add("Metal5", x - width / 2, plate_top - 0.6, x + width / 2, y + width / 2)
        self.down_to_metal3(part, "Metal5", x, y, width)
        part.taps.append(Tap(bottom_plate, x, y, width))

        # top plate out on TopMetal1, down through a Metal5 island clear of the bottom plate
        width = max(self.tap_width(top_plate), 1.4)
        x = w - 0.2 - 1.0
        y = plate_top + SPACE + width / 2
        part.add("TopMetal1", x - 1.0, l - 0.2 - 1.0, x + 1.0, y + 1.0)
        part.add("Metal5", x - width / 2, y - width / 2, x + width / 2, y + width / 2)
        part.add("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.down_to_metal3(part, "Metal5", x, y, width)
        part.taps.append(Tap(top_plate, x, y, width))
        return part

    def down_to_metal3(self, part, metal, x, y, width):
        rect = (x - width / 2, y - width / 2, x + width / 2, y + width / 2)
        for upper in reversed(METALS[METALS.index("Metal3"):METALS.index(metal)]):
            part.add(upper, *rect)
            for via in via_array(VIAS[upper], rect):
                part.add(VIAS[upper], *via)
        part.add("Metal3", *rect)

    def mos(self, name, model, nets, w, l, ng):
        pmos = model.endswith("pmos")
        part = Part(name, "pmos" if pmos else "nmos", n_plus=not pmos, well=pmos)
        index = self.pcell("pmos" if pmos else "nmos", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        part.instances.append((index, db.Trans()))
        strips = sorted({(round(b.left, 3), round(b.right, 3)) for b in pin_boxes(self.layout, index, (8, 0))})
        gates = sorted({(round(b.left, 3), round(b.right, 3)) for b in pin_boxes(self.layout, index, (5, 0))})
        finger = w / ng
        if len(strips) != ng + 1 or len(gates) != ng:
            raise ValueError(f"{name}: the {model} PCell drew {len(strips)} strips and {len(gates)} gates for ng={ng}")
        drain, gate, source, bulk = nets

        # gates joined by a poly bar above the channel, contacted at the left
        part.add("GatPoly", -0.62, finger + 0.10, gates[-1][1], finger + 0.40)
        part.add("Cont", -0.55, finger + 0.17, -0.39, finger + 0.33)
        width_g = self.tap_width(gate)
        x_gate = -0.34 - width_g / 2
        part.add("Metal1", -0.60, finger + 0.10, -0.34, finger + 0.40)
        part.stack("Metal1", x_gate, finger + 0.25, width_g)
        part.taps.append(Tap(gate, x_gate, finger + 0.25, width_g))

        # sources below, tapped left of the gate
        width_s = self.tap_width(source)
        height = max(width_s, 0.4)
        x_source = x_gate - width_g / 2 - SPACE - width_s / 2
        sources, drains = strips[0::2], strips[1::2]
        for x1, x2 in sources:
            part.add("Metal1", x1, -0.3, x2, 0.2)
        part.add("Metal1", x_source - width_s / 2, -0.3 - height, sources[-1][1], -0.3)
        part.stack("Metal1", x_source, -0.3 - height / 2, width_s)
        part.taps.append(Tap(source, x_source, -0.3 - height / 2, width_s, -1))

        # drains above the gate bar, tapped at the right
        width_d = self.tap_width(drain)
        height = max(width_d, 0.4)
        x_drain = strips[-1][1] + 0.35 + width_d / 2
        for x1, x2 in drains:
            part.add("Metal1", x1, finger - 0.2, x2, finger + 0.6)
        part.add("Metal1", drains[0][0], finger + 0.6, x_drain + width_d / 2, finger + 0.6 + height)
        part.stack("Metal1", x_drain, finger + 0.6 + height / 2, width_d)
        part.taps.append(Tap(drain, x_drain, finger + 0.6 + height / 2, width_d))

        if pmos:
            tie = self.pcell("ntap1", {"w": "1u", "l": "1u"})
            x_tie = x_drain + width_d / 2 + 1.2
            part.instances.append((tie, db.Trans(db.Vector(round(x_tie / GRID) * 5, 0))))
            part.stack("Metal1", x_tie + 0.5, 0.5, TAP)
            part.taps.append(Tap(bulk, x_tie + 0.5, 0.5, TAP))
            # the deck grows nBuLay 1 um inside a wide well, so the well clears the tie's own nBuLay by more than that
            part.add("NWell", -0.31, -1.6, x_tie + 2.6, max(finger + 0.31, 2.6))
        elif bulk != "gnd":
            raise ValueError(f"{name}: an nmos body on {bulk} needs its own well, which this layout does not draw")
        return part

    def ptap(self, name):
        part = Part(name, "ptap")
        part.instances.append((self.pcell("ptap1", {"w": "0.78u", "l": "0.78u"}), db.Trans()))
        part.stack("Metal1", 0.39, 0.39, TAP)
        part.taps.append(Tap("gnd", 0.39, 0.39, TAP))
        return part


def build_part(drawer, device, cap_height=None):
    p, name, nets = device.params, device.name, device.nets
    if device.model == "npn13g2":
        return [drawer.npn(name, nets, int(float(p.get("nx", "1"))), name.startswith("dummy"))]
    if device.model in ("rppd", "rsil"):
        return [drawer.resistor(name, device.model, nets[:2], microns(p["w"]), microns(p["l"]))]
    if device.model == "cap_cmim":
        w, l = microns(p["w"]), microns(p["l"])
        pieces = max(math.ceil(w * l / MIM_AREA), math.ceil(l / cap_height) if cap_height else 1)
        # plates over the kit's area limit, or taller than their row, are split into equal ones in parallel, which lvs
        # merges; a row with no height limit gets narrow ones, which keep it short
        w, l = (w, snap(l / pieces)) if cap_height else (snap(w / pieces), l)
        return [drawer.capacitor(f"{name}#{n}" if pieces > 1 else name, nets, w, l) for n in range(pieces)]
    if device.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        return [drawer.mos(name, device.model, nets, microns(p["w"]), microns(p["l"]), int(p.get("ng", "1")))]
    raise ValueError(f"{name}: no drawing for {device.model}")


# placement

def assign_rows(devices):
    rows, left = [[] for _ in ROWS], {d.name: d for d in devices}

    def take(pattern):
        return [left.pop(name) for name in sorted(left) if fnmatch.fnmatchcase(name, pattern)]

    for row, spec in zip(rows, ROWS):
        if "interleave" in spec:
            many, few = (take(pattern) for pattern in spec["interleave"])
            order = list(many)
            total = len(many) + len(few)
            for j, device in enumerate(few):
                order.insert(math.floor((j + 0.5) * total / len(few)), device)
            dummy = Device("dummy", "npn13g2", ["gnd"] * 4, {"nx": str(spec["dummy"]["Nx"])})
            row.extend([dummy, *order, dummy] if order else [])
        for units in spec.get("units", []):
            groups = [take(pattern) for pattern in units]
            for n in range(max(map(len, groups), default=0)):
                row.extend(group[n] for group in groups if n < len(group))
        for pattern in spec.get("items", []):
            row.extend(take(pattern))
    return [(spec, row) for spec, row in zip(ROWS, rows) if row]


def place(drawer, rows):
    """each row's parts side by side, tops aligned at y = 0"""
    placed, count = [], {"dummy": 0, "tie": 0}
    for spec, row in rows:
        devices = []
        for device in row:
            if device.name == "dummy":
                count["dummy"] += 1
                device = Device(f"dummy{count['dummy']}", device.model, device.nets, device.params)
            devices.append(device)
        if spec.get("block"):
            block = rf_block(drawer, devices, count)
            block.frame(drawer.layout)
            block.move(snap(-block.left), snap(-block.top))
            placed.append([block])
            continue
        parts = [part for device in devices for part in build_part(drawer, device, spec.get("cap_height"))]
        placed.append(line_up(drawer, parts, count))
    return placed


def line_up(drawer, parts, count, gap=GAP):
    """parts side by side from x = 0, tops at y = 0, with substrate ties between them"""
    sequence, x, previous, tie, open_run = [], 0.0, None, None, False

    def put(part):
        nonlocal x, previous
        part.frame(drawer.layout)
        if previous:
            x += WELL_GAP if part.well or previous.well else gap
        part.move(x - part.left, (-1.0 if part.kind == "ptap" else 0.0) - part.top)
        sequence.append(part)
        x, previous = part.right, part

    def put_tie():
        nonlocal tie, open_run
        count["tie"] += 1
        put(drawer.ptap(f"tie{count['tie']}"))
        tie, open_run = (previous.left + previous.right) / 2, False

    # ties close every run of n+ parts at both ends and stand at most TIE_SPAN apart inside it
    for part in parts:
        part.frame(drawer.layout)
        height = part.top - part.bottom
        if part.n_plus and height > N_PLUS_HEIGHT:
            raise ValueError(f"{part.name} is {height:.1f} um tall, over the {N_PLUS_HEIGHT} um that the ties allow")
        if part.n_plus and (not open_run or x + gap + part.right - part.left - tie > TIE_SPAN):
            put_tie()
        elif open_run and not part.n_plus:
            put_tie()
        put(part)
        open_run = open_run or part.n_plus
    if open_run:
        put_tie()
    return sequence


# rf block: q1 and its replica units in one row, the cascode above, the input network to the west
EMIT_STRAP = (-0.9, 2.9)  # Metal4 and Metal5 over the q1 emitters, fed at the centre
EMIT_TOP = (0.5, 2.9)  # TopMetal1 on its upper part, which keeps it away from the base strap
BASE_STRAP = (-4.7, -2.7)  # Metal5 and TopMetal1 below the q1 row, fed at the centre
TOP_ENCLOSURE = 0.42  # TopMetal1 around TopVia1, TV1.d
STRAP_CURRENT = 8e-3  # q1 in hl
SHIELD = (-8.6, -7.6)  # Metal4, ground between the base strap and the bias channel
C1_STRAP = (3.6, 5.6)  # Metal4 between the q1 and q2 rows
Q2_EMITTER = 10.5
B2_STRAP = (7.7, 8.3)  # Metal2 below the q2 row, under the Metal4 ground of its ties
GROUND_2 = (7.7, 8.3)
OUT_STRAP = (15.0, 19.0)  # Metal4 above the q2 row
LOADS_BOTTOM = 20.5
PLATE_GAP = 4.0
ROW_GAP = 0.4
TIE_ROW = -5.5


def rf_block(drawer, devices, count):
    block, named, exits = Part("rf", "block"), {d.name: d for d in devices}, []

    def via(bottom, top, x1, y1, x2, y2, net):
        metals = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for metal in metals:
            block.wire(metal, x1, y1, x2, y2, net)
        for metal in metals[:-1]:
            for rect in via_array(VIAS[metal], (x1, y1, x2, y2)):
                block.add(VIAS[metal], *rect)

    def absorb(part):
        block.instances += part.instances
        block.shapes += part.shapes
        block.wires += part.wires
        for tap in part.taps:
            half = tap.width / 2
            block.wires.append(("Metal3", (tap.x - half, tap.y - half, tap.x + half, tap.y + half), tap.net))

    def leave(tap, side):
        exits.append(Tap(tap.net, tap.x, tap.y, tap.width, side, True))

    def taps_of(part):
        return {tap.net: tap for tap in part.taps}

    def single(name, rotation=0, mirror=False):
        [part] = build_part(drawer, named.pop(name))
        if rotation or mirror:
            part.transform(rotation, mirror)
        part.frame(drawer.layout)
        return part

    def tie_down(x, y):
        """a substrate tie centred on (x, y), dropped to the ground shield"""
        x = snap(x)
        count["tie"] += 1
        tie = drawer.ptap(f"tie{count['tie']}")
        tie.frame(drawer.layout)
        tie.move(x - 0.39, y - 0.39)
        absorb(tie)
        block.wire("Metal3", x - 0.2, SHIELD[0], x + 0.2, y + 0.2, "gnd")
        via("Metal3", "Metal4", x - 0.2, SHIELD[0], x + 0.2, SHIELD[1], "gnd")
        return tie

    def strap(metals, x1, y1, x2, y2, net):
        """stacked metals joined by via arrays over their whole length"""
        for metal in metals:
            block.wire(metal, x1, y1, x2, y2, net)
        for lower, upper in zip(metals, metals[1:]):
            inset = TOP_ENCLOSURE - VIA_RULES["TopVia1"][2] if upper == "TopMetal1" else 0.0
            cuts = via_array(VIAS[lower], (x1 + inset, y1 + inset, x2 - inset, y2 - inset), limit=1000)
            # a long array is moved onto the grid as a whole, because cuts snapped one by one can close up
            dx, dy = snap(cuts[0][0]) - cuts[0][0], snap(cuts[0][1]) - cuts[0][1]
            for x1c, y1c, x2c, y2c in cuts:
                block.add(VIAS[lower], x1c + dx, y1c + dy, x2c + dx, y2c + dy)

    def island(x, y, net, down_to):
        """top plate reached through TopVia1 on a Metal5 island, then down to another metal"""
        block.add("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        via(down_to, "Metal5", x - 0.7, y - 0.7, x + 0.7, y + 0.7, net)

    # q1 row, emitters at y = 0; every unit is mirrored so that the base strap ends at the outer bases, and the
    # substrate ties stand below the row, which keeps the straps short
    units = [part for d in devices if d.name.startswith(("dummy", "xlna.xq1", "xbias.xqp"))
             for part in build_part(drawer, named.pop(d.name))]
    for part in units:
        part.transform(2, True)
        part.n_plus = False
    row = line_up(drawer, units, count, ROW_GAP)
    q1 = [part for part in row if part.name.startswith("xlna.xq1")]
    emitter_y = snap(taps_of(q1[0])["emit"].y)
    for part in row:
        part.move(0, -emitter_y)
        absorb(part)
    east, landings = row[-1].right, []
    for part in row:
        taps = taps_of(part)
        if part.name.startswith("xbias.xqp"):
            for tap in part.taps:
                leave(tap, -1)
            continue
        tie_down((part.left + part.right) / 2, TIE_ROW)
        if part.name.startswith("dummy"):
            boxes = [(t.x - t.width / 2, t.y - t.width / 2, t.x + t.width / 2, t.y + t.width / 2) for t in part.taps]
            x1, x2 = min(b[0] for b in boxes), max(b[2] for b in boxes)
            block.wire("Metal3", x1, -1.42, x2, 1.42, "gnd")
            x = (x1 + x2) / 2
            block.wire("Metal3", x - 0.2, SHIELD[0], x + 0.2, -1.42, "gnd")
            via("Metal3", "Metal4", x - 0.2, SHIELD[0], x + 0.2, SHIELD[1], "gnd")
            exits.append(Tap("gnd", x, SHIELD[0] + 0.2, 0.4, -1, True))
            continue
        emitter, base, collector = taps["emit"], taps["base"], taps["xlna.c1"]
        via("Metal3", "Metal4", emitter.x - 1.0, -0.77, emitter.x + 1.0, 0.77, "emit")
        block.wire("Metal3", base.x - 0.2, BASE_STRAP[0], base.x + 0.2, base.y + 0.2, "base")
        via("Metal3", "Metal5", base.x - 0.2, BASE_STRAP[0], base.x + 0.2, BASE_STRAP[1], "base")
        block.wire("Metal3", collector.x - 0.5, collector.y - 1.0, collector.x + 0.5, C1_STRAP[1], "xlna.c1")
        landings.append((collector.x - 0.5, collector.x + 0.5))

    # cascode row, centred over q1
    cascode = line_up(drawer, [single(name) for name in sorted(named) if name.startswith("xlna.xq2")], count)
    q2 = [part for part in cascode if part.kind == "npn"]
    shift = snap((q1[0].left + q1[-1].right) / 2 - (cascode[0].left + cascode[-1].right) / 2)
    lift = snap(Q2_EMITTER - taps_of(q2[0])["xlna.c1"].y)
    for part in cascode:
        part.move(shift, lift)
        absorb(part)
    collectors = []
    for part in cascode:
        taps = taps_of(part)
        if part.kind == "ptap":
            tap = taps["gnd"]
            block.wire("Metal3", tap.x - 0.2, GROUND_2[0], tap.x + 0.2, tap.y + 0.2, "gnd")
            via("Metal3", "Metal4", tap.x - 0.2, GROUND_2[0], tap.x + 0.2, GROUND_2[1], "gnd")
            continue
        emitter, base, collector = taps["xlna.c1"], taps["xlna.b2"], taps["lna_out"]
        block.wire("Metal3", emitter.x - 0.6, C1_STRAP[0], emitter.x + 0.6, emitter.y, "xlna.c1")
        landings.append((emitter.x - 0.6, emitter.x + 0.6))
        block.wire("Metal2", base.x - 0.2, B2_STRAP[0], base.x + 0.2, base.y + 0.2, "xlna.b2")
        block.wire("Metal3", collector.x - 1.0, collector.y - 1.0, collector.x + 1.0, OUT_STRAP[1], "lna_out")
        via("Metal3", "Metal4", collector.x - 1.0, OUT_STRAP[0], collector.x + 1.0, OUT_STRAP[1], "lna_out")
        collectors.append(collector.x)
    # drops from both rows can overlap on the strap, and one via array serves each overlap. Drops closer than the
    # wide-line space are joined as well, because the gap left between two wide drops would break that rule.
    merged = []
    for x1, x2 in sorted(landings):
        if merged and x1 < merged[-1][1] + SPACE:
            merged[-1][1] = max(merged[-1][1], x2)
        else:
            merged.append([x1, x2])
    for x1, x2 in merged:
        via("Metal3", "Metal4", x1, C1_STRAP[0], x2, C1_STRAP[1], "xlna.c1")
    block.wire("Metal4", merged[0][0], C1_STRAP[0], merged[-1][1], C1_STRAP[1], "xlna.c1")
    cascode_right = cascode[-1].right

    # cascode base decoupling east of the cascode row, its top plate down to the base strap of q2, its bottom plate
    # on the ground of the row's ties
    plate = cascode_right + 4.0
    b2_island = plate - 1.9
    device = named.pop("xlna.xcb2")
    w, l = microns(device.params["w"]), microns(device.params["l"])
    bottom = B2_STRAP[1] + 0.7
    block.instances.append((drawer.pcell("cmim", {"w": f"{w}u", "l": f"{l}u"}),
                            db.Trans(db.Vector(round(snap(plate) / 0.001), round(snap(bottom) / 0.001)))))
    block.wire("Metal5", plate - 0.6, bottom - 0.6, plate + w + 0.6, bottom + l + 0.6, "gnd")
    block.wire("TopMetal1", b2_island - 1.0, bottom + 0.5, plate + 1.2, bottom + 2.5, "xlna.b2")
    island(b2_island, bottom + 1.5, "xlna.b2", "Metal2")
    block.wire("Metal2", b2_island - 0.7, B2_STRAP[0], b2_island + 0.7, bottom + 1.5, "xlna.b2")
    bases = [t.x for part in q2 for t in part.taps if t.net == "xlna.b2"]
    block.wire("Metal2", min(bases) - 0.2, B2_STRAP[0], b2_island + 0.7, B2_STRAP[1], "xlna.b2")
    ground_x = plate + 2.0
    block.wire("Metal5", ground_x - 1.0, GROUND_2[0], ground_x + 1.0, bottom, "gnd")
    via("Metal4", "Metal5", ground_x - 1.0, GROUND_2[0], ground_x + 1.0, GROUND_2[1], "gnd")
    ties = [t.x for part in cascode if part.kind == "ptap" for t in part.taps]
    block.wire("Metal4", min(ties) - 0.2, GROUND_2[0], ground_x + 1.0, GROUND_2[1], "gnd")
    top = bottom + l + 0.6
    block.wire("Metal5", ground_x - 0.5, top - 1.0, ground_x + 0.5, top + 1.4, "gnd")
    via("Metal3", "Metal5", ground_x - 0.5, top + 0.4, ground_x + 0.5, top + 1.4, "gnd")
    exits.append(Tap("gnd", ground_x, top + 0.9, 1.0, 1, True))

    # its feed from vcc, standing on the top plate's island
    part = single("xlna.xrb2", 3)
    taps = taps_of(part)
    part.move(b2_island - taps["xlna.b2"].x, bottom + 3.4 - part.bottom)
    absorb(part)
    taps = taps_of(part)
    block.wire("Metal3", b2_island - 0.2, bottom + 1.5, b2_island + 0.2, taps["xlna.b2"].y, "xlna.b2")
    leave(taps["vcc"], 1)

    # loads at lna_out, above the cascode row, east edge at the row's
    loads = line_up(drawer, [single("xlna.xminvn"), single("xlna.xminvp"), single("xlna.xmdqh"),
                             single("xlna.xrdqh"), single("xlna.xrdq"), single("xlna.xct", 2)], count)
    shift = snap(cascode_right - loads[-1].right)
    for part in loads:
        part.move(shift, LOADS_BOTTOM - part.bottom)
        absorb(part)
    outs = collectors[:]
    for part in loads:
        for tap in part.taps:
            if tap.net == "lna_out":
                half = tap.width / 2
                block.wire("Metal3", tap.x - half, OUT_STRAP[0], tap.x + half, tap.y + half, "lna_out")
                via("Metal3", "Metal4", tap.x - half, OUT_STRAP[0], tap.x + half, OUT_STRAP[1], "lna_out")
                outs.append(tap.x)
            elif tap.net != "xlna.dqh":
                leave(tap, 1)
    drain = next(t for part in loads if part.name == "xlna.xmdqh" for t in part.taps if t.net == "xlna.dqh")
    end = next(t for part in loads if part.name == "xlna.xrdqh" for t in part.taps if t.net == "xlna.dqh")
    via("Metal3", "Metal4", drain.x - 0.2, drain.y - 0.2, drain.x + 0.2, drain.y + 0.2, "xlna.dqh")
    via("Metal3", "Metal4", end.x - 0.2, end.y - 0.2, end.x + 0.2, end.y + 0.2, "xlna.dqh")
    block.wire("Metal4", drain.x - 0.2, drain.y - 0.2, end.x + 0.2, drain.y + 0.2, "xlna.dqh")
    block.wire("Metal4", end.x - 0.2, end.y - 0.2, end.x + 0.2, drain.y + 0.2, "xlna.dqh")
    block.wire("Metal4", min(outs) - 1.0, OUT_STRAP[0], max(outs) + 1.0, OUT_STRAP[1], "lna_out")
    block.labels.append(("Metal4", (min(outs) + max(outs)) / 2, sum(OUT_STRAP) / 2, "lna_out"))

    # cex west of the row, its bottom plate on the emitter strap, its top plate down to the base strap
    device = named.pop("xlna.xcex")
    w, l = microns(device.params["w"]), microns(device.params["l"])
    cex = -1.2 - 0.6 - w
    block.instances.append((drawer.pcell("cmim", {"w": f"{w}u", "l": f"{l}u"}),
                            db.Trans(db.Vector(round(snap(cex) / 0.001), round(-1.5 / 0.001)))))
    block.wire("Metal5", cex - 0.6, -2.1, cex + w + 0.6, -1.5 + l + 0.6, "emit")
    emitters = sorted(t.x for part in q1 for t in part.taps if t.net == "emit")
    strap(("Metal4", "Metal5"), cex + w - 1.0, EMIT_STRAP[0], emitters[-1] + 1.0, EMIT_STRAP[1], "emit")
    strap(("Metal5", "TopMetal1"), emitters[0] - 1.0, EMIT_TOP[0], emitters[-1] + 1.0, EMIT_TOP[1], "emit")
    emit_feed = snap((emitters[0] + emitters[-1]) / 2)
    block.labels.append(("TopMetal1", emit_feed, sum(EMIT_TOP) / 2, "emit"))
    base_island = cex + w - 1.2
    block.wire("TopMetal1", base_island - 1.0, -4.4, base_island + 1.0, -0.3, "base")
    island(base_island, -3.4, "base", "Metal5")
    bases = sorted(t.x for part in q1 for t in part.taps if t.net == "base")
    strap(("Metal5", "TopMetal1"), base_island + 0.7, BASE_STRAP[0], bases[-1] + 1.0, BASE_STRAP[1], "base")
    base_feed = snap((bases[0] + bases[-1]) / 2)
    block.labels.append(("TopMetal1", base_feed, sum(BASE_STRAP) / 2, "base"))
    wide, top, base_wide = EMIT_STRAP[1] - EMIT_STRAP[0], EMIT_TOP[1] - EMIT_TOP[0], BASE_STRAP[1] - BASE_STRAP[0]
    block.straps = {
        "emit": {"widths": {"Metal4": wide, "Metal5": wide, "TopMetal1": top}, "start": emitters[0] - 1.0,
                 "end": emitters[-1] + 1.0, "feed": emit_feed, "taps": emitters},
        "base": {"widths": {"Metal5": base_wide, "TopMetal1": base_wide}, "start": base_island - 1.0,
                 "end": bases[-1] + 1.0, "feed": base_feed, "taps": bases}}

    # base feed under cex, from the base strap to an exit for vb
    part = single("xlna.xrf")
    taps = taps_of(part)
    part.move(-1.5 - taps["base"].x, -4.3 - taps["base"].y)
    absorb(part)
    taps = taps_of(part)
    tap = taps["base"]
    block.wire("Metal3", tap.x - 0.2, tap.y - 0.2, tap.x + 0.2, BASE_STRAP[1], "base")
    via("Metal3", "Metal5", tap.x - 0.2, BASE_STRAP[0], tap.x + 0.2, BASE_STRAP[1], "base")
    leave(taps["vb"], -1)

    # hl switch and capacitance west of cex, the switch between the two plates
    part = single("xlna.xmchl", 2, True)
    part.move(cex - 0.6 - 1.2 - part.right, -1.0 - part.bottom)
    absorb(part)
    taps = taps_of(part)
    source, drain, gate = taps["emit"], taps["xlna.bhl"], taps["range"]
    via("Metal3", "Metal5", source.x - 1.0, source.y - 1.0, source.x + 1.0, source.y + 1.0, "emit")
    block.wire("Metal5", source.x - 1.0, source.y - 1.0, cex, source.y + 1.0, "emit")
    via("Metal3", "Metal5", drain.x - 0.4, drain.y - 0.4, drain.x + 0.4, drain.y + 0.4, "xlna.bhl")
    leave(gate, 1)
    switch_left = part.left
    tie = tie_down(switch_left + 1.39, -3.62)

    device = named.pop("xlna.xchl")
    w, l = microns(device.params["w"]), microns(device.params["l"])
    chl = switch_left - 1.2 - 0.6 - w
    block.instances.append((drawer.pcell("cmim", {"w": f"{w}u", "l": f"{l}u"}),
                            db.Trans(db.Vector(round(snap(chl) / 0.001), round(-1.5 / 0.001)))))
    block.wire("Metal5", chl - 0.6, -2.1, chl + w + 0.6, -1.5 + l + 0.6, "xlna.bhl")
    block.wire("Metal5", chl + w, drain.y - 0.4, drain.x + 0.4, drain.y + 0.4, "xlna.bhl")
    block.wire("TopMetal1", chl + w - 1.0, 8.5, cex + 1.0, 10.2, "base")

    # dc block at the west edge, two plates side by side
    device = named.pop("xlna.xcb")
    w, l = microns(device.params["w"]), microns(device.params["l"])
    pieces = math.ceil(w * l / MIM_AREA)
    w = snap(w / pieces)
    right = chl - 0.6 - PLATE_GAP
    for n in range(pieces):
        x = right - 0.6 - w - (pieces - 1 - n) * (w + 2.4)
        block.instances.append((drawer.pcell("cmim", {"w": f"{w}u", "l": f"{l}u"}),
                                db.Trans(db.Vector(round(snap(x) / 0.001), round(-1.5 / 0.001)))))
        block.wire("Metal5", x - 0.6, -2.1, x + w + 0.6, -1.5 + l + 0.6, "lgin")
        # the bottom plates merge into one, which has less edge than two
        if n:
            block.wire("Metal5", x - 1.8, -2.1, x - 0.6, -1.5 + l + 0.6, "lgin")
            block.wire("TopMetal1", x - 3.4, l / 2 - 2.5, x + 1.0, l / 2 - 0.5, "rfin")
            block.labels.append(("Metal5", x - 1.2, 4.0, "lgin"))
            block.labels.append(("TopMetal1", x - 0.8, l / 2 - 1.5, "rfin"))

    block.wire("Metal4", tie.left - 1.0, SHIELD[0], east, SHIELD[1], "gnd")

    if named:
        raise ValueError(f"the rf block has no place for {', '.join(sorted(named))}")
    block.taps = exits
    return block


def route(cell, layout, placed, ports, heavy):
    shapes = []  # (layer, rect, net or None)

    def width_of(net, trunk=False):
        return HEAVY_WIDTH if net in heavy or (trunk and net == "gnd") else SUPPLY_WIDTH if net in SUPPLY else TAP

    def stack_tracks(nets, start, side):
        """tracks away from the row, the rf nets nearest it, then the wide ones"""
        order = sorted(nets, key=lambda net: (net not in RF, net not in heavy, min(t.x for t in nets[net])))
        tracks, edge, previous = {}, start, None
        for net in order:
            if previous:
                edge += side * (RF_SPACE if {net, previous} & (RF | QUIET) else SPACE)
            far = edge + side * width_of(net)
            tracks[net] = (min(edge, far), max(edge, far))
            edge, previous = far, net
        return tracks, edge

    # rows from the bottom up, each between a channel below and one above, with one track per net
    rows, channels, y, previous = [], [], 0.0, {}
    for sequence in placed:
        choose_sides(sequence, previous)
        below, above = {}, {}
        for part in sequence:
            for tap in part.taps:
                (above if tap.side > 0 else below).setdefault(tap.net, []).append(tap)
        lower, edge = stack_tracks(below, 0.0, -1)
        bottom = y - edge + 1.0 if below else y
        height = max(part.top - part.bottom for part in sequence)
        for part in sequence:
            part.move(0, bottom + height)
        upper, edge = stack_tracks(above, bottom + height + 1.0, 1)
        lower = {net: (a + bottom - 1.0, b + bottom - 1.0) for net, (a, b) in lower.items()}
        channels += [(below, lower), (above, upper)]
        previous = above
        rows.append(sequence)
        y = edge + 1.0

    # trunks on the left, the heavy and port nets nearest the devices
    where = {}
    for k, (_, tracks) in enumerate(channels):
        for net in tracks:
            where.setdefault(net, []).append(k)
    left = min(part.left for sequence in placed for part in sequence)
    need = [net for net, found in where.items() if len(found) > 1 or net in ports]
    need.sort(key=lambda net: (net not in RF, net not in heavy, net not in ports, net))
    trunks, x, previous = {}, left - 2.0, None
    for net in need:
        if previous is not None:
            x -= RF_SPACE if {net, previous} & QUIET else SPACE
        trunks[net] = (x - width_of(net, True), x)
        x -= width_of(net, True)
        previous = net

    wires, labelled = [], set()
    for sequence in rows:
        for part in sequence:
            for index, trans in part.instances:
                cell.insert(db.CellInstArray(index, trans))
            shapes.extend((layer, rect, None) for layer, rect in part.shapes)
            wires.extend(part.wires)
            for layer, x, y, text in part.labels:
                label(layout, cell, layer, x, y, text)
                labelled.add(text)
    for taps, tracks in channels:
        for net, (y1, y2) in tracks.items():
            for tap in taps[net]:
                x1, x2 = tap.x - tap.width / 2, tap.x + tap.width / 2
                drop = (x1, tap.y - tap.width / 2, x2, y2) if tap.side > 0 else (x1, y1, x2, tap.y + tap.width / 2)
                shapes.append(("Metal3", drop, net))
                shapes.extend(("Via3", via, None) for via in via_array("Via3", (x1, y1, x2, y2)))
            xs = [t.x - t.width / 2 for t in taps[net]] + [t.x + t.width / 2 for t in taps[net]]
            if net in trunks:
                xs += list(trunks[net])
                shapes.extend(("Via3", via, None) for via in via_array("Via3", (trunks[net][0], y1, trunks[net][1], y2)))
            shapes.append(("Metal4", (min(xs), y1, max(xs), y2), net))

    for net, (x1, x2) in trunks.items():
        levels = [channels[k][1][net] for k in where[net]]
        shapes.append(("Metal3", (x1, min(a for a, _ in levels), x2, max(b for _, b in levels)), net))

    # inner nets labelled with their flattened schematic names on one of their tracks
    named = set()
    for taps, tracks in channels:
        for net, (y1, y2) in tracks.items():
            if net in ports or net in named or not net.startswith(NAMED):
                continue
            named.add(net)
            label(layout, cell, "Metal4", taps[net][0].x, (y1 + y2) / 2, net.replace(".", "_"))

    # port labels on their trunks
    for port in ports:
        if port in labelled:
            continue
        if port not in trunks:
            raise ValueError(f"port {port} connects to no device")
        x1, x2 = trunks[port]
        a, b = channels[where[port][0]][1][port]
        label(layout, cell, "Metal3", (x1 + x2) / 2, (a + b) / 2, port)

    check_routing(shapes + wires)
    for layer, rect, _ in shapes:
        box(layout, cell, layer, rect)
    return rows, trunks


def choose_sides(sequence, previous):
    """one channel for each net of a row: the side that holds most of its taps, or below where the row under it has
    the net above; every tap drops clear of the others of its part, so either side is free"""
    taps = {}
    for part in sequence:
        for tap in part.taps:
            taps.setdefault(tap.net, []).append(tap)
    for net, found in taps.items():
        down = sum(tap.side < 0 for tap in found) + (len(found) if net in previous else 0)
        side = -1 if down > len(found) - down or (net in previous and down == len(found) - down) else 1
        for tap in found:
            tap.side = tap.side if tap.fixed else side


def check_routing(shapes):
    """spaces between the drops, tracks and trunks of different nets, before anything is written"""
    for layer in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        by_net = {}
        for name, rect, net in shapes:
            if name == layer and net is not None:
                by_net.setdefault(net, db.Region()).insert(db.DBox(*rect).to_itype(0.001))
        grown = {net: region.sized(round(SPACE / 2 / 0.001) - 1) for net, region in by_net.items()}
        nets = sorted(grown)
        for i, net in enumerate(nets):
            for other in nets[i + 1:]:
                clash = grown[net] & grown[other]
                if not clash.is_empty():
                    box = clash.bbox().to_dtype(0.001)
                    raise ValueError(f"{layer}: {net} and {other} come closer than {SPACE} um near {box}")


def heavy_nets(devices):
    heavy = set(HEAVY)
    for _ in range(len(devices)):
        more = {d.nets[0] for d in devices if d.model == "npn13g2" and d.nets[2] in heavy - {"gnd"}}
        if more <= heavy:
            break
        heavy |= more
    return heavy


def strap_figures(straps):
    """each strap's resistance from its drawn size and the kit's sheet resistance"""
    figures = {}
    for net, strap in straps.items():
        to_farthest, drop, effective = strap_resistance(strap["widths"], strap["taps"], strap["feed"])
        figures[net] = {"widths_um": {metal: round(width, 3) for metal, width in strap["widths"].items()},
                        "length_um": round(strap["end"] - strap["start"], 3), "to_farthest_ohm": to_farthest,
                        "farthest_drop_ohm": drop, "effective_ohm": effective}
    figures["emit"]["drop_mv_at_8ma"] = figures["emit"]["farthest_drop_ohm"] * STRAP_CURRENT * 1e3
    return figures


def main():
    parser = argparse.ArgumentParser(description="draws rxfe_lna_core from its netlists")
    parser.add_argument("--ip", type=Path, default=ROOT / "ip", help="folder of the three netlists")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--png", type=Path, default=PNG, help="picture of the layout, or none")
    args = parser.parse_args()
    start = time.time()
    subcircuits = read_subcircuits([args.ip / path.name for path in NETLISTS])
    ports, devices = flatten(subcircuits, TOP)
    heavy = heavy_nets(devices)

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    drawer = Drawer(layout, heavy)
    placed = place(drawer, assign_rows(devices))
    rows, trunks = route(cell, layout, placed, ports, heavy)
    check_wide_spaces(layout, cell)
    straps = strap_figures(next(part.straps for sequence in placed for part in sequence if part.kind == "block"))

    args.gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.gds))
    args.gds.with_suffix(".straps.json").write_text(json.dumps(straps, indent=1) + "\n")
    if str(args.png) != "none":
        args.png.parent.mkdir(parents=True, exist_ok=True)
        write_png(args.gds, args.png, cell.dbbox(), 900)
    box = cell.dbbox()
    print(f"{TOP}: {len(devices)} devices in {len(rows)} rows, {len(trunks)} trunks, "
          f"{box.width():.1f} x {box.height():.1f} um, {time.time() - start:.1f} s")
    for net, strap in straps.items():
        metals = [f"{metal} {width:g}" for metal, width in strap["widths_um"].items()]
        print(f"{net} strap: {', '.join(metals[:-1])} and {metals[-1]} um wide, {strap['length_um']:.1f} um long, "
              f"{strap['to_farthest_ohm']:.3f} ohm to the farthest tap, {strap['effective_ohm']:.3f} ohm effective"
              + (f", {strap['drop_mv_at_8ma']:.3f} mV at 8 mA" if net == "emit" else ""))
    print(f"wrote {args.gds}" + ("" if str(args.png) == "none" else f" and {args.png}"))


if __name__ == "__main__":
    main()
