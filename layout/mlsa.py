# ============================================================================
# mlsa.py  Layout of the mlsa sense core
# ============================================================================
import os
import re

import klayout.db as db

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# w and l in um as in the schematic; fingers counts all units of the device.
SIZES = {
    # instance            w     l     fingers  units
    "XMN_CK1":           (1.0,  0.13, 1,       1),
    "XMP_CK1":           (2.0,  0.13, 2,       1),
    "XMN_CK2":           (1.5,  0.13, 1,       1),
    "XMP_CK2":           (3.0,  0.13, 2,       1),
    "XC_REFS":           (4.05, 4.05, 1,       1),

    "XAMP/XMN_TAIL":     (3.0,  0.13, 2,       1),
    "XAMP/XMN_INP":      (3.0,  0.3,  2,       2),
    "XAMP/XMN_INN":      (3.0,  0.3,  2,       2),
    "XAMP/XMP_TAIL":     (3.0,  0.13, 2,       1),
    "XAMP/XMP_INP":      (4.0,  0.15, 4,       2),
    "XAMP/XMP_INN":      (4.0,  0.15, 4,       2),
    "XAMP/XMN_FDP":      (0.15, 0.5,  1,       1),
    "XAMP/XMN_FDN":      (0.15, 0.5,  1,       1),
    "XAMP/XMN_FMP":      (2.0,  0.2,  2,       1),
    "XAMP/XMN_FMN":      (2.0,  0.2,  2,       1),
    "XAMP/XMN_FRP":      (0.3,  0.13, 1,       1),
    "XAMP/XMN_FRN":      (0.3,  0.13, 1,       1),
    "XAMP/XMN_PARK":     (1.0,  0.13, 2,       1),
    "XAMP/XMN_LP":       (1.5,  0.13, 2,       1),
    "XAMP/XMN_LN":       (1.5,  0.13, 2,       1),
    "XAMP/XMP_LP":       (1.0,  0.13, 1,       1),
    "XAMP/XMP_LN":       (1.0,  0.13, 1,       1),
    "XAMP/XMP_RLP":      (0.4,  0.13, 1,       1),
    "XAMP/XMP_RLN":      (0.4,  0.13, 1,       1),
    "XAMP/XMP_RDP":      (0.4,  0.13, 1,       1),
    "XAMP/XMP_RDN":      (0.4,  0.13, 1,       1),
    "XAMP/XMN_OP":       (0.7,  0.13, 1,       1),
    "XAMP/XMP_OP":       (1.4,  0.13, 2,       1),
    "XAMP/XMN_ON":       (0.7,  0.13, 1,       1),
    "XAMP/XMP_ON":       (1.4,  0.13, 2,       1),
    "XAMP/XMP_X1":       (0.5,  0.13, 1,       1),
    "XAMP/XMP_X2":       (0.5,  0.13, 1,       1),
    "XAMP/XMP_X3":       (0.5,  0.13, 1,       1),
    "XAMP/XMP_X4":       (0.5,  0.13, 1,       1),
    "XAMP/XMN_X1":       (1.0,  0.13, 1,       1),
    "XAMP/XMN_X2":       (1.0,  0.13, 1,       1),
    "XAMP/XMN_X3":       (1.0,  0.13, 1,       1),
    "XAMP/XMN_X4":       (1.0,  0.13, 1,       1),
    "XAMP/XMN_DN":       (0.3,  0.13, 1,       1),
    "XAMP/XMP_DN":       (0.6,  0.13, 1,       1),
    "XAMP/XMP_G1":       (0.5,  0.13, 2,       2),
    "XAMP/XMP_G2":       (2.0,  0.13, 2,       2),
    "XAMP/XMN_G1":       (3.0,  0.13, 2,       2),
    "XAMP/XMN_G2":       (3.0,  0.13, 2,       2),
    "XAMP/XMN_KP1":      (0.3,  0.13, 1,       1),
    "XAMP/XMN_KP2":      (0.3,  0.13, 1,       1),
    "XAMP/XMN_KN1":      (0.3,  0.13, 1,       1),
    "XAMP/XMN_KN2":      (0.3,  0.13, 1,       1),

    "XPRE_ML/XMN_DRV1":  (0.5,  0.13, 1,       1),
    "XPRE_ML/XMP_DRV1":  (1.0,  0.13, 1,       1),
    "XPRE_ML/XMN_DRV2":  (0.6,  0.13, 1,       1),
    "XPRE_ML/XMP_DRV2":  (1.2,  0.13, 1,       1),
    "XPRE_ML/XMN_DRV3":  (0.6,  0.13, 1,       1),
    "XPRE_ML/XMP_DRV3":  (1.2,  0.13, 1,       1),
    "XPRE_ML/XMN_SW":    (2.0,  0.13, 2,       1),
    "XPRE_ML/XMP_SW":    (4.0,  0.13, 4,       1),
    "XPRE_REF/XMN_DRV1": (0.6,  0.13, 1,       1),
    "XPRE_REF/XMP_DRV1": (1.2,  0.13, 1,       1),
    "XPRE_REF/XMN_DRV2": (0.6,  0.13, 1,       1),
    "XPRE_REF/XMP_DRV2": (1.2,  0.13, 1,       1),
    "XPRE_REF/XMN_SW":   (2.0,  0.13, 2,       1),
    "XPRE_REF/XMP_SW":   (4.0,  0.13, 4,       1),

    "XFLAG/XMP_QS":      (1.0,  0.13, 1,       1),
    "XFLAG/XMN_QR":      (0.7,  0.13, 1,       1),
    "XFLAG/XMP_BR":      (1.0,  0.13, 1,       1),
    "XFLAG/XMN_BS":      (0.7,  0.13, 1,       1),
    "XFLAG/XMN_KQ":      (0.15, 0.5,  1,       1),
    "XFLAG/XMP_KQ":      (0.15, 0.5,  1,       1),
    "XFLAG/XMN_KB":      (0.15, 0.5,  1,       1),
    "XFLAG/XMP_KB":      (0.15, 0.5,  1,       1),
}

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
OUTPUT = globals().get("output", os.path.join(ROOT, "build", "gds", "mlsa.gds"))


# ----------------------------------------------------------------------------
# Schematic connectivity
# ----------------------------------------------------------------------------
# Terminal nets are read from the schematic, flattened one level. A net
# inside a block keeps its own name, which must not clash with another.
def read_subckts(path, found):
    text = open(path).read().replace("\n+", " ")
    for include in re.findall(r"^\.include\s+(\S+)", text, re.M | re.I):
        read_subckts(os.path.join(os.path.dirname(path), include), found)
    for name, ports, body in re.findall(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I):
        lines = [line.split("$")[0].split() for line in body.splitlines()]
        instances = [[word for word in line if "=" not in word] for line in lines if line and line[0][0] in "Xx"]
        found[name] = (ports.split(), instances)
    return found


def flatten():
    subckts = read_subckts(os.path.join(ROOT, "ip", "mlsa.sp"), {})
    devices, owner = {}, {}
    for words in subckts["mlsa"][1]:
        instance, nets, model = words[0], words[1:-1], words[-1]
        if model not in subckts:
            devices[instance] = (model, nets)
            continue
        ports, body = subckts[model]
        mapping = dict(zip(ports, nets))
        for inner in body:
            local = [mapping.get(net) or net for net in inner[1:-1]]
            for net in inner[1:-1]:
                if net not in mapping:
                    assert owner.setdefault(net, instance) == instance, f"net {net} in {owner[net]} and {instance}"
            devices[f"{instance}/{inner[0]}"] = (inner[-1], local)
    return devices


DEVICES = flatten()
assert set(DEVICES) == set(SIZES), f"size table and schematic differ: {set(DEVICES) ^ set(SIZES)}"

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT_PURPOSE = 25

PITCH      = 0.42       # Metal2 tracks
GAP        = 0.25       # Activ to Activ within a row
WELL_GAP   = 2.42       # Activ to Activ across wells of two nets (NW.b1 and NW.c)
SD_CLEAR   = 0.30       # drain or source edge to the first track centre
GATE_CLEAR = 0.75       # gate edge to the first track centre
RISER      = 0.20
SPINE      = 0.50

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("mlsa")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
METAL1 = []             # (box, net) of every routed Metal1 shape, for the spacing check


def grid(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2, net=None):
    box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    top.shapes(layer[name]).insert(box)
    if name == "Metal1" and net:
        METAL1.append((box, net))


def square(name, x, y, side, net=None):
    rect(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2, net)


def via1(x, y, net):
    square("Via1", x, y, 0.19)
    rect("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105, net)


def via2(x, y):
    square("Via2", x, y, 0.19)
    rect("Metal2", x - 0.145, y - 0.10, x + 0.145, y + 0.10)


def via3(x, y):
    square("Via3", x, y, 0.19)
    rect("Metal3", x - 0.10, y - 0.145, x + 0.10, y + 0.145)
    rect("Metal4", x - 0.145, y - 0.10, x + 0.145, y + 0.10)


def via4(x, y):
    square("Via4", x, y, 0.19)
    rect("Metal4", x - 0.145, y - 0.10, x + 0.145, y + 0.10)
    rect("Metal5", x - 0.10, y - 0.145, x + 0.10, y + 0.145)


# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------
# Each PCell variant is read once for its Activ outline, contact stripes and
# gate fingers, so that the wiring follows whatever the kit draws.
VARIANTS = {}


def variant(kind, width, length, fingers):
    key = (kind, width, length, fingers)
    if key not in VARIANTS:
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": str(fingers)})
        activ = cell.dbbox_per_layer(layer["Activ"])
        stripes = sorted({round(shape.dbox.center().x, 3) for shape in cell.shapes(layer["Metal1"]).each()})
        poly = sorted((shape.dbox for shape in cell.shapes(layer["GatPoly"]).each()), key=lambda box: box.left)
        assert len(stripes) == fingers + 1 and len(poly) >= fingers, f"{kind} {key}: contacts not drawn"
        VARIANTS[key] = (cell, activ, stripes, (poly[0].left, poly[-1].right))
    return VARIANTS[key]


class Unit:
    """One PCell: a whole device, one unit of a split device, or a dummy."""

    def __init__(self, path, dummy=None):
        model, nets = DEVICES[path]
        width, length, fingers, units = SIZES[path]
        assert fingers % units == 0, f"{path}: {fingers} fingers in {units} units"
        self.name = path
        self.kind = "pmos" if "pmos" in model else "nmos"
        self.fingers = fingers // units
        finger_width = grid(width / fingers)
        assert finger_width >= 0.3 or round(finger_width * 100, 6) % 1 == 0, f"{path}: finger off the 10 nm grid"
        drain, gate, source, body = nets
        if dummy:
            drain = gate = source = dummy
        self.well = body if self.kind == "pmos" else None
        self.nets = (drain, gate, source)
        self.cell, activ, self.stripes, self.poly = variant(self.kind, grid(finger_width * self.fingers), length,
                                                            self.fingers)
        self.width, self.height = activ.width(), activ.height()

    def arrange(self, x):
        """Stripes run source first from the left on the left of the axis, mirrored on the right."""
        drain, gate, source = self.nets
        self.x = x
        order = [source, drain] if x + self.width / 2 <= 1e-6 else [drain, source][::1 if self.fingers % 2 else -1]
        self.terminals = [(x + stripe, order[i % 2]) for i, stripe in enumerate(self.stripes)]
        self.gate = (x + self.width / 2, gate)

    def place(self, edge, gate_up):
        """edge: the Activ edge on the drain and source side."""
        y = edge if gate_up else edge - self.height
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(self.x, y)))
        side = 1 if gate_up else -1
        outer = y + self.height if gate_up else y
        centre = self.gate[0]
        bar = (outer + side * 0.08, outer + side * 0.48)
        rect("GatPoly", self.x + self.poly[0], bar[0], self.x + self.poly[1], bar[1])
        rect("GatPoly", centre - 0.15, bar[0], centre + 0.15, bar[1])
        square("Cont", centre, outer + side * 0.31, 0.16)
        square("Metal1", centre, outer + side * 0.31, 0.26, self.gate[1])
        return outer + side * 0.31, outer


class Tie:
    """A substrate or well tie, wired like a source stripe."""

    def __init__(self, net, kind):
        self.name, self.nets, self.kind = f"tie {net}", (net,), kind
        self.well = net if kind == "n" else None
        self.width, self.height = 0.36, 0.62
        self.gate = None

    def arrange(self, x):
        self.x = x
        self.terminals = [(x + self.width / 2, self.nets[0])]

    def place(self, edge, gate_up):
        y = edge if gate_up else edge - self.height
        x = self.x
        rect("Activ", x, y, x + self.width, y + self.height)
        if self.kind == "p":
            rect("pSD", x - 0.03, y - 0.03, x + self.width + 0.03, y + self.height + 0.03)
        centre = x + self.width / 2
        for offset in (-0.17, 0.17):
            square("Cont", centre, y + self.height / 2 + offset, 0.16)
        rect("Metal1", centre - 0.08, y + 0.07, centre + 0.08, y + self.height - 0.07)
        return None, (y + self.height if gate_up else y)


class Gap:
    """Space between two wells of different nets."""

    def __init__(self, width):
        self.width, self.well, self.name = width - 2 * GAP, None, "gap"


class Space(Gap):
    """Space that lines a group up with the row next to it."""

    def __init__(self, width):
        self.width, self.well, self.name = width, None, "space"


def D(path, net):
    return Unit(path, dummy=net)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the bottom up, each as (left, centre, right): the centre group is
# centred on the axis of the input pairs, the left group grows to the left
# and the right group to the right. A row with its gates up has its drains
# and sources in the channel below. Channels list their Metal2 tracks from the
# bottom up; nets written on one track must not overlap along it.
def units(*paths):
    return [Unit(path) for path in paths]


A = "XAMP/"
ROWS = [
    ("tail_p", "p", True,
     [Space(2.30), Unit("XPRE_ML/XMP_DRV1"), Unit("XPRE_ML/XMP_DRV2"), Unit("XPRE_ML/XMP_DRV3"), Tie("VDDA", "n")],
     units(A + "XMP_G1", A + "XMP_G2", A + "XMP_TAIL", A + "XMP_G2", A + "XMP_G1"),
     [Space(2.30), Unit("XPRE_REF/XMP_DRV1"), Unit("XPRE_REF/XMP_DRV2"), Tie("VDDA", "n")]),
    ("fold", "n", False,
     [Unit("XPRE_ML/XMN_DRV1"), Unit("XPRE_ML/XMN_DRV2"), Unit("XPRE_ML/XMN_DRV3"), Unit("XPRE_ML/XMN_SW"),
      Tie("VSS", "p")],
     units(A + "XMN_FRP", A + "XMN_FDP", A + "XMN_G2", A + "XMN_G1", A + "XMN_PARK", A + "XMN_G1", A + "XMN_G2",
           A + "XMN_FDN", A + "XMN_FRN"),
     [Unit("XPRE_REF/XMN_DRV1"), Unit("XPRE_REF/XMN_DRV2"), Unit("XPRE_REF/XMN_SW"), Tie("VSS", "p")]),
    ("input_p", "p", True,
     [Gap(WELL_GAP), Unit("XPRE_ML/XMP_SW"), Tie("VPRE", "n")],
     [Tie("CSP", "n"), D(A + "XMP_INP", "CSP")] + units(A + "XMP_INP", A + "XMP_INN", A + "XMP_INN", A + "XMP_INP")
     + [D(A + "XMP_INN", "CSP"), Tie("CSP", "n")],
     [Gap(WELL_GAP), Unit("XPRE_REF/XMP_SW"), Tie("REF", "n")]),
    ("input_n", "n", False,
     [Tie("VSS", "p")],
     [Unit(A + "XMN_FMP"), D(A + "XMN_INP", "VSS")] + units(A + "XMN_INP", A + "XMN_INN", A + "XMN_INN", A + "XMN_INP")
     + [D(A + "XMN_INN", "VSS"), Unit(A + "XMN_FMN")],
     [Tie("VSS", "p")]),
    ("latch_n", "n", True,
     [Tie("VSS", "p")],
     units(A + "XMN_OP", A + "XMN_LP", A + "XMN_TAIL", A + "XMN_LN", A + "XMN_ON"),
     [Unit("XMN_CK2"), Unit("XMN_CK1"), Tie("VSS", "p")]),
    ("latch_p", "p", False,
     [Tie("VDDA", "n")],
     units(A + "XMP_OP", A + "XMP_RLP", A + "XMP_LP", A + "XMP_RDP", A + "XMP_RDN", A + "XMP_LN", A + "XMP_RLN",
           A + "XMP_ON"),
     [Unit("XMP_CK2"), Unit("XMP_CK1"), Tie("VDDA", "n")]),
    ("cut_n", "n", False,
     [Tie("VSS", "p")],
     units(A + "XMN_KP2", A + "XMN_KP1", A + "XMN_X2", A + "XMN_X1", A + "XMN_DN", A + "XMN_X3", A + "XMN_X4",
           A + "XMN_KN1", A + "XMN_KN2"),
     [Unit("XFLAG/XMN_BS"), Unit("XFLAG/XMN_KB"), Unit("XFLAG/XMN_QR"), Unit("XFLAG/XMN_KQ"), Tie("VSS", "p")]),
    ("cut_p", "p", False,
     [Tie("VDDA", "n")],
     units(A + "XMP_X3", A + "XMP_X1", A + "XMP_DN", A + "XMP_X2", A + "XMP_X4"),
     [Gap(WELL_GAP), Unit("XFLAG/XMP_BR"), Unit("XFLAG/XMP_KB"), Unit("XFLAG/XMP_QS"), Unit("XFLAG/XMP_KQ"),
      Tie("VDD", "n")]),
]


# Metal3 risers join the tracks of one net from the first channel named to
# the last. A riser stands at a number or at the stripe or gate of that net
# on the device named.
RISERS = [
    # net        at                    channels
    ("PREB",     "XPRE_ML/XMP_DRV3",   0, 3),
    ("PREN",     "XPRE_ML/XMP_DRV2",   0, 2),
    ("PRE1",     "XPRE_ML/XMP_DRV1",   0, 2),
    ("SLN",      "XPRE_REF/XMP_DRV1",  0, 2),
    ("SLP",      "XPRE_REF/XMP_DRV2",  0, 3),
    ("CSP",      "XAMP/XMP_TAIL",      0, 3),
    ("PTG",      "XAMP/XMP_G2",        0, 2),
    ("FP",       "XAMP/XMN_FDP",       1, 3),
    ("FN",       "XAMP/XMN_FDN",       1, 3),
    ("ML",       "XPRE_ML/XMN_SW",     2, 3),
    ("REFS",     "XPRE_REF/XMN_SW",    2, 3),
    ("DP",       "XAMP/XMN_LP",        4, 6),
    ("DN",       "XAMP/XMN_LN",        4, 6),
    ("LP",       "XAMP/XMN_OP",        4, 8),
    ("LN",       "XAMP/XMN_ON",        4, 8),
    ("OUTP",     "XAMP/XMP_OP",        4, 8),
    ("OUTN",     "XAMP/XMP_ON",        4, 8),
    ("CLK",      "XMP_CK2",            4, 6),
    ("SCLKB",    "XMP_CK1",            1, 6),
    ("SCLK",     "XMN_CK1",            1, 5),
    ("DONE",     "XAMP/XMN_DN",        6, 8),
    ("DONEB",    "XAMP/XMP_DN",        1, 8),
    ("MATCH",    "XFLAG/XMN_QR",       6, 8),
    ("MATCHB",   "XFLAG/XMN_BS",       6, 8),
]
SPINES = {"VDDA": -1, "VSS": 1}


# ----------------------------------------------------------------------------
# Placement along the rows
# ----------------------------------------------------------------------------
def arrange(row):
    name, kind, gate_up, left, centre, right = row
    total = sum(item.width for item in centre) + GAP * (len(centre) - 1)
    widths = [round(item.width, 3) for item in centre]
    assert widths == widths[::-1], f"row {name} is not symmetric: {widths}"
    placed = []
    x = -total / 2
    for item in centre:
        placed.append((item, x))
        x += item.width + GAP
    x = total / 2 + GAP
    for item in right:
        placed.append((item, x))
        x += item.width + GAP
    x = -total / 2 - GAP
    for item in left:
        x -= item.width
        placed.append((item, x))
        x -= GAP
    items = []
    for item, x in sorted(placed, key=lambda pair: pair[1]):
        if not isinstance(item, Gap):
            item.arrange(grid(x))
            items.append(item)
    return items


ITEMS = [arrange(row) for row in ROWS]
HALF = max(max(abs(item.x), abs(item.x + item.width)) for items in ITEMS for item in items)
SPINE_X = {net: side * grid(HALF + 0.6) for net, side in SPINES.items()}


def riser_x(net, at):
    if not isinstance(at, str):
        return at
    for items in ITEMS:
        for item in items:
            if item.name == at:
                for x, other in item.terminals + [item.gate]:
                    if other == net:
                        return x
    raise AssertionError(f"riser {net}: no {net} on {at}")


RISER_X = [(net, riser_x(net, at), first, last) for net, at, first, last in RISERS]

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
# Every drain, source, tie and gate runs in Metal1 straight to a Metal2 track
# of its net in the channel beside it. Nets share a track where they do not
# overlap, and a stub from the row above must stop above any stub from the
# row below that it would touch, which orders the tracks.
def channel_stubs():
    found = [[] for _ in range(len(ROWS) + 1)]
    for index, (row, items) in enumerate(zip(ROWS, ITEMS)):
        sd, gates = (index, index + 1) if row[2] else (index + 1, index)
        for item in items:
            found[sd] += [(x, net, not row[2], item, "sd") for x, net in item.terminals]
            if item.gate:
                found[gates].append((item.gate[0], item.gate[1], row[2], item, "gate"))
    return found


STUBS = channel_stubs()


def spans(index):
    points = {}
    for x, net, _, _, _ in STUBS[index]:
        points.setdefault(net, []).append(x)
    for net, x, first, last in RISER_X:
        if first <= index <= last and (net in points or index in (first, last)):
            assert net in points, f"riser {net} ends in channel C{index}, where {net} has no terminal"
            points[net].append(x)
    for net in points:
        if net in SPINE_X:
            points[net].append(SPINE_X[net])
    result = {}
    for net, xs in points.items():
        low, high = min(xs) - 0.145, max(xs) + 0.145
        short = 0.72 - (high - low)
        if short > 0:
            low, high = low - short / 2, high + short / 2
        result[net] = (low, high)
    return result


def assign(index):
    extent = spans(index)
    above = {}
    for xa, net_a, below_a, _, _ in STUBS[index]:
        for xb, net_b, below_b, _, _ in STUBS[index]:
            if not below_a and below_b and net_a != net_b and abs(xa - xb) < 0.41:
                above.setdefault(net_a, set()).add(net_b)
                if globals().get("plan"):
                    print(f"C{index}: {net_a} at {xa:.2f} over {net_b} at {xb:.2f}")
    tracks, left = [], set(extent)
    while left:
        ready = sorted((net for net in left if not (above.get(net, set()) & left)), key=lambda net: extent[net][0])
        assert ready, f"channel C{index}: stubs cross in a cycle among {sorted(left)}"
        track, end = [], -1e9
        for net in ready:
            if extent[net][0] >= end + 0.21:
                track.append(net)
                end = extent[net][1]
        tracks.append(track)
        left -= set(track)
    return tracks, extent


TRACKS = [assign(index) for index in range(len(ROWS) + 1)]


# ----------------------------------------------------------------------------
# Rows and channels from the bottom up
# ----------------------------------------------------------------------------
def stack():
    edges, bases = [], []
    first = 0.0
    for index, row in enumerate(ROWS):
        bases.append(first)
        last = first + (max(len(TRACKS[index][0]), 1) - 1) * PITCH
        tallest = max(item.height for item in ITEMS[index])
        edge = grid(last + SD_CLEAR if row[2] else last + GATE_CLEAR + tallest)
        edges.append(edge)
        first = grid(edge + tallest + GATE_CLEAR if row[2] else edge + SD_CLEAR)
    bases.append(first)
    return edges, bases


EDGES, BASES = stack()


def track_y(index, net):
    for number, nets in enumerate(TRACKS[index][0]):
        if net in nets:
            return BASES[index] + number * PITCH
    return None


# ----------------------------------------------------------------------------
# Devices, wells and stubs
# ----------------------------------------------------------------------------
for index, (row, items) in enumerate(zip(ROWS, ITEMS)):
    gate_up = row[2]
    sd, gates = (index, index + 1) if gate_up else (index + 1, index)
    inward = -0.1 if gate_up else 0.1
    for item in items:
        line, outer = item.place(EDGES[index], gate_up)
        for x, net in item.terminals:
            y = track_y(sd, net)
            rect("Metal1", x - 0.08, EDGES[index] - inward, x + 0.08, y, net)
            via1(x, y, net)
        if item.gate:
            x, net = item.gate
            y = track_y(gates, net)
            rect("Metal1", x - 0.08, line, x + 0.08, y, net)
            via1(x, y, net)

    # one well for each run of devices on one net
    if row[1] == "p":
        tallest = max(item.height for item in items)
        low, high = (EDGES[index], EDGES[index] + tallest) if gate_up else (EDGES[index] - tallest, EDGES[index])
        runs = []
        for item in items:
            if runs and runs[-1][0] == item.well and item.x - runs[-1][2] < GAP + 0.01:
                runs[-1][2] = item.x + item.width
            else:
                runs.append([item.well, item.x, item.x + item.width])
        for well, x1, x2 in runs:
            assert well, f"row {row[0]}: an NMOS or a substrate tie among PMOS"
            rect("NWell", x1 - 0.31, low - 0.31, x2 + 0.31, high + 0.31)

# ----------------------------------------------------------------------------
# Metal2 tracks, Metal3 risers and supply spines
# ----------------------------------------------------------------------------
WIRES = {}
for index, (tracks, extent) in enumerate(TRACKS):
    for number, nets in enumerate(tracks):
        y = BASES[index] + number * PITCH
        for net in nets:
            rect("Metal2", extent[net][0], y - 0.10, extent[net][1], y + 0.10)
            WIRES.setdefault(net, ("Metal2", sum(extent[net]) / 2, y))

verticals = [(net, x, first, last, RISER) for net, x, first, last in RISER_X]
verticals += [(net, x, 0, len(ROWS), SPINE) for net, x in SPINE_X.items()]
METAL3 = []
for net, x, first, last, width in verticals:
    ys = [track_y(index, net) for index in range(first, last + 1)]
    ys = [y for y in ys if y is not None]
    low, high = min(ys) - 0.145, max(ys) + 0.145
    if high - low < 0.75:
        low, high = (low + high) / 2 - 0.375, (low + high) / 2 + 0.375
    for other, other_x, other_low, other_high, other_width in METAL3:
        assert other == net or abs(other_x - x) >= (width + other_width) / 2 + 0.24 or low > other_high + 0.24 \
            or other_low > high + 0.24, f"risers {net} and {other} collide at x = {x:.2f}"
    METAL3.append((net, x, low, high, width))
    rect("Metal3", x - width / 2, low, x + width / 2, high)
    for y in ys:
        via2(x, y)
