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
    "XMN_CK1":           (0.7,  0.13, 1,       1),
    "XMP_CK1":           (1.4,  0.13, 2,       1),
    "XMN_CK2":           (1.0,  0.13, 1,       1),
    "XMP_CK2":           (2.0,  0.13, 2,       1),
    "XC_REFS":           (4.05, 4.05, 1,       1),

    "XAMP/XMN_TAIL":     (3.0,  0.13, 2,       1),
    "XAMP/XMN_INP":      (6.0,  0.3,  4,       2),
    "XAMP/XMN_INN":      (6.0,  0.3,  4,       2),
    "XAMP/XMP_TAIL":     (3.0,  0.13, 2,       1),
    "XAMP/XMP_INP":      (4.0,  0.25, 4,       2),
    "XAMP/XMP_INN":      (4.0,  0.25, 4,       2),
    "XAMP/XMN_FDP":      (0.15, 0.5,  1,       1),
    "XAMP/XMN_FDN":      (0.15, 0.5,  1,       1),
    "XAMP/XMN_FMP":      (3.0,  0.3,  2,       1),
    "XAMP/XMN_FMN":      (3.0,  0.3,  2,       1),
    "XAMP/XMN_FRP":      (0.3,  0.13, 1,       1),
    "XAMP/XMN_FRN":      (0.3,  0.13, 1,       1),
    "XAMP/XMN_PARK":     (1.0,  0.13, 2,       1),
    "XAMP/XMN_LP":       (4.0,  0.2,  2,       1),
    "XAMP/XMN_LN":       (4.0,  0.2,  2,       1),
    "XAMP/XMP_LP":       (1.0,  0.13, 1,       1),
    "XAMP/XMP_LN":       (1.0,  0.13, 1,       1),
    "XAMP/XMP_RLP":      (0.4,  0.13, 1,       1),
    "XAMP/XMP_RLN":      (0.4,  0.13, 1,       1),
    "XAMP/XMP_RDP":      (0.4,  0.13, 1,       1),
    "XAMP/XMP_RDN":      (0.4,  0.13, 1,       1),
    "XAMP/XMN_OP":       (0.5,  0.13, 1,       1),
    "XAMP/XMP_OP":       (1.0,  0.13, 1,       1),
    "XAMP/XMN_ON":       (0.5,  0.13, 1,       1),
    "XAMP/XMP_ON":       (1.0,  0.13, 1,       1),
    "XAMP/XMP_X1":       (0.3,  0.13, 1,       1),
    "XAMP/XMP_X2":       (0.3,  0.13, 1,       1),
    "XAMP/XMP_X3":       (0.3,  0.13, 1,       1),
    "XAMP/XMP_X4":       (0.3,  0.13, 1,       1),
    "XAMP/XMN_X1":       (0.5,  0.13, 1,       1),
    "XAMP/XMN_X2":       (0.5,  0.13, 1,       1),
    "XAMP/XMN_X3":       (0.5,  0.13, 1,       1),
    "XAMP/XMN_X4":       (0.5,  0.13, 1,       1),
    "XAMP/XMN_DN":       (0.3,  0.13, 1,       1),
    "XAMP/XMP_DN":       (0.6,  0.13, 1,       1),
    "XAMP/XMP_G1":       (0.5,  0.13, 2,       2),
    "XAMP/XMP_G2":       (1.5,  0.13, 2,       2),
    "XAMP/XMN_G1":       (2.0,  0.13, 2,       2),
    "XAMP/XMN_G2":       (2.0,  0.13, 2,       2),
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


def grid(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    top.shapes(layer[name]).insert(box)


def square(name, x, y, side):
    rect(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via1(x, y):
    square("Via1", x, y, 0.19)
    rect("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)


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
        self.dummy = bool(dummy)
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
        self.gate = None if self.dummy else (x + self.width / 2, gate)

    def place(self, edge, gate_up):
        """edge: the Activ edge on the drain and source side."""
        y = edge if gate_up else edge - self.height
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(self.x, y)))
        side = 1 if gate_up else -1
        outer = y + self.height if gate_up else y
        centre = self.x + self.width / 2
        line = outer + side * 0.31
        bar = (outer + side * 0.08, outer + side * 0.48)
        rect("GatPoly", self.x + self.poly[0], bar[0], self.x + self.poly[1], bar[1])
        rect("GatPoly", centre - 0.15, bar[0], centre + 0.15, bar[1])
        square("Cont", centre, line, 0.16)
        square("Metal1", centre, line, 0.26)

        # dummy gate strapped to its outer stripe
        if self.dummy:
            stripe = self.terminals[0][0] if centre < 0 else self.terminals[-1][0]
            rect("Metal1", stripe - 0.08, outer - side * 0.1, stripe + 0.08, line + side * 0.13)
            rect("Metal1", stripe, line - 0.13, centre, line + 0.13)
        return line


class Tie:
    """A substrate or well tie, wired like a source stripe."""

    def __init__(self, net, kind):
        self.name, self.nets, self.kind = f"tie {net}", (net,), kind
        self.well = net if kind == "n" else None
        self.width, self.height = 0.36, 0.64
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
        rect("Metal1", centre - 0.08, y + 0.02, centre + 0.08, y + self.height - 0.02)
        return None


class Gap:
    """Space between two wells of different nets."""

    def __init__(self, width):
        self.width, self.well, self.name = width - 2 * GAP, None, "gap"


class Space(Gap):
    """Space that lines a group up with the row next to it."""

    def __init__(self, width):
        self.width, self.well, self.name = width, None, "space"


def units(*paths):
    return [Unit(path) for path in paths]


def D(path, net):
    return Unit(path, dummy=net)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the bottom up, each as (left, centre, right): the centre group is
# centred on the axis of the input pairs with ML's side on the left, the left
# group grows to the left and the right group to the right. A row with its
# gates up has its drains and sources in the channel below.
A = "XAMP/"
ROWS = [
    ("tail_p", "p", True,
     [Space(3.40), Unit("XPRE_ML/XMP_DRV1"), Unit("XPRE_ML/XMP_DRV2"), Unit("XPRE_ML/XMP_DRV3"), Tie("VDDA", "n")],
     [Tie("VDDA", "n")] + units(A + "XMP_G1", A + "XMP_G2", A + "XMP_TAIL", A + "XMP_G2", A + "XMP_G1")
     + [Tie("VDDA", "n")],
     [Space(4.46), Unit("XPRE_REF/XMP_DRV1"), Unit("XPRE_REF/XMP_DRV2"), Tie("VDDA", "n")]),
    ("fold", "n", False,
     [Space(0.0), Unit("XPRE_ML/XMN_DRV1"), Unit("XPRE_ML/XMN_DRV2"), Unit("XPRE_ML/XMN_DRV3"),
      Unit("XPRE_ML/XMN_SW"), Tie("VSS", "p")],
     units(A + "XMN_G2", A + "XMN_G1", A + "XMN_FRP", A + "XMN_FDP", A + "XMN_FMP", A + "XMN_PARK", A + "XMN_FMN",
           A + "XMN_FDN", A + "XMN_FRN", A + "XMN_G1", A + "XMN_G2"),
     [Space(1.06), Unit("XPRE_REF/XMN_DRV1"), Unit("XPRE_REF/XMN_DRV2"), Unit("XPRE_REF/XMN_SW"), Tie("VSS", "p")]),
    ("input_p", "p", True,
     [Gap(WELL_GAP), Unit("XPRE_ML/XMP_SW"), Tie("VPRE", "n")],
     [Tie("CSP", "n"), D(A + "XMP_INP", "CSP")] + units(A + "XMP_INP", A + "XMP_INN", A + "XMP_INN", A + "XMP_INP")
     + [D(A + "XMP_INN", "CSP"), Tie("CSP", "n")],
     [Gap(WELL_GAP), Unit("XPRE_REF/XMP_SW"), Tie("REF", "n")]),
    ("input_n", "n", False,
     [],
     [Tie("VSS", "p"), D(A + "XMN_INP", "VSS")] + units(A + "XMN_INP", A + "XMN_INN", A + "XMN_INN", A + "XMN_INP")
     + [D(A + "XMN_INN", "VSS"), Tie("VSS", "p")],
     []),
    ("latch_n", "n", True,
     [Tie("VSS", "p")],
     units(A + "XMN_KP2", A + "XMN_KP1", A + "XMN_OP", A + "XMN_LP", A + "XMN_TAIL", A + "XMN_LN", A + "XMN_ON",
           A + "XMN_KN1", A + "XMN_KN2"),
     [Unit("XMN_CK2"), Unit("XMN_CK1"), Tie("VSS", "p")]),
    ("latch_p", "p", False,
     [Tie("VDDA", "n")],
     units(A + "XMP_RLP", A + "XMP_OP", A + "XMP_RDP", A + "XMP_LP", A + "XMP_LN", A + "XMP_RDN", A + "XMP_ON",
           A + "XMP_RLN"),
     [Space(0.30), Unit("XMP_CK2"), Unit("XMP_CK1"), Tie("VDDA", "n")]),
    ("cut_p", "p", False,
     [Gap(WELL_GAP), Unit("XFLAG/XMP_QS"), Unit("XFLAG/XMP_KQ"), Tie("VDD", "n")],
     [Tie("VDDA", "n")] + units(A + "XMP_X3", A + "XMP_X1", A + "XMP_DN", A + "XMP_X2", A + "XMP_X4")
     + [Tie("VDDA", "n")],
     [Gap(WELL_GAP), Unit("XFLAG/XMP_BR"), Unit("XFLAG/XMP_KB"), Tie("VDD", "n")]),
    ("cut_n", "n", False,
     [Unit("XFLAG/XMN_BS"), Unit("XFLAG/XMN_KB"), Tie("VSS", "p")],
     units(A + "XMN_X4", A + "XMN_X1", A + "XMN_DN", A + "XMN_X3", A + "XMN_X2"),
     [Unit("XFLAG/XMN_QR"), Unit("XFLAG/XMN_KQ"), Tie("VSS", "p")]),
]

# Metal2 tracks of each channel, from the bottom up; nets on one track must
# not overlap along it. A stub from the row below lands on the lowest track
# of its net and a stub from the row above on the highest, and the stubs
# must not meet, which orders the tracks. Two tracks of one net in a channel
# are joined by a riser. A net marked * is a VSS shield that runs alone on its
# track across the whole cell.
CHANNELS = [
    # C0
    ["VDDA", "PREB PREN PRE1 PTG SLN SLP", "CSP"],
    # C1
    ["SCLKB", "PREN SLEN", "PRE SLN", "PRE1 PTG", "SCLK", "DONEB", "VSS*", "FP", "FN", "VSS*"],
    # C2
    ["VSS", "PREB PREN PRE1 GS SLN SLP", "VPRE PTG REF", "ML DP DN REFS", "TAIL", "VSS*", "FN", "FP", "VSS*",
     "CSP"],
    # C3
    ["PREB SLP", "VSS*", "ML", "REFS", "VSS*"],
    # C4
    ["VSS", "DN", "TAIL", "DP", "VSS", "DP DN", "KP OUTP OUTN KN CLK SCLKB", "LP LN"],
    # C5
    ["DONE SCLK", "OUTP OUTN SCLKB", "CLK", "LP", "LN", "CLK"],
    # C6
    ["CLK", "VDDA", "DP DN", "OUTP OUTN SCLKB", "LP LN", "MATCHB DONEB MATCH"],
    # C7
    ["MATCH", "VDD", "MATCHB", "VDDA", "XU2", "XU1", "DONE", "DONEB", "OUTP OUTN", "LP LN"],
    # C8
    ["VSS", "XD1", "XD2", "DONE", "DONEB", "MATCHB MATCH"],
]

# Tracks drawn as mirror images of each other about the axis, in pairs taken
# from the bottom up; a net paired with itself is made symmetric
MIRRORED = [
    (1, "FP", "FN"),
    (2, "FP", "FN"),
    (3, "ML", "REFS"),
    (4, "DP", "DN"),
    (5, "LP", "LN"),
    (5, "CLK", "CLK"),
]

# Metal3 risers join every track of one net from the first channel named to
# the last. A riser stands at a number or at the stripe or gate of that net
# on the device named.
RISERS = [
    # net        at                    channels
    ("PREB",     "XPRE_ML/XMP_DRV3",   0, 3),
    ("PREN",     "XPRE_ML/XMP_DRV2",   0, 2),
    ("PRE1",     "XPRE_ML/XMP_DRV1",   0, 2),
    ("SLN",      "XPRE_REF/XMP_DRV1",  0, 2),
    ("SLP",      "XPRE_REF/XMP_DRV2",  0, 3),
    ("CSP",      -3.90,                0, 2),
    ("CSP",      3.90,                 0, 2),
    ("PTG",      -0.50,                0, 2),
    ("FP",       "XAMP/XMN_FDP",       1, 2),
    ("FN",       "XAMP/XMN_FDN",       1, 2),
    ("ML",       -9.00,                2, 3),
    ("REFS",     9.00,                 2, 3),
    ("REFS",     0.60,                 3, 3),
    ("DP",       "XAMP/XMN_FMP",       2, 6),
    ("DN",       "XAMP/XMN_FMN",       2, 6),
    ("TAIL",     -2.30,                2, 4),
    ("TAIL",     2.30,                 2, 4),
    ("DONEB",    0.0,                  1, 8),
    ("SCLK",     10.40,                1, 5),
    ("SCLKB",    12.00,                1, 6),
    ("CLK",      "XMN_CK2",            4, 6),
    ("LP",       -2.50,                4, 7),
    ("LN",       2.50,                 4, 7),
    ("OUTP",     -3.45,                4, 7),
    ("OUTN",     3.45,                 4, 7),
    ("DONE",     -0.80,                5, 8),
    ("MATCH",    "XFLAG/XMP_KB",       6, 8),
    ("MATCHB",   "XFLAG/XMP_KQ",       6, 8),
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
                for x, other in item.terminals + ([item.gate] if item.gate else []):
                    if other == net:
                        return x
    raise AssertionError(f"riser {net}: no {net} on {at}")


RISER_X = [(net, riser_x(net, at), first, last) for net, at, first, last in RISERS]


# ----------------------------------------------------------------------------
# Stubs and tracks
# ----------------------------------------------------------------------------
# Every drain, source, tie and gate runs in Metal1 straight to a Metal2 track
# of its net in the channel beside it.
def channel_stubs():
    found = [[] for _ in range(len(ROWS) + 1)]
    for index, (row, items) in enumerate(zip(ROWS, ITEMS)):
        sd, gates = (index, index + 1) if row[2] else (index + 1, index)
        for item in items:
            found[sd] += [(x, net, sd == index + 1) for x, net in item.terminals]
            if item.gate:
                found[gates].append((item.gate[0], item.gate[1], gates == index + 1))
    return found


STUBS = channel_stubs()


def names(nets):
    return [net.rstrip("*") for net in nets.split()]


def landing(index, net, from_below):
    numbers = [number for number, nets in enumerate(CHANNELS[index]) if net in names(nets)]
    assert numbers, f"channel C{index}: no track for {net}"
    return numbers[0] if from_below else numbers[-1]


def track_points(index):
    points = {}
    for x, net, from_below in STUBS[index]:
        points.setdefault((net, landing(index, net, from_below)), []).append(x)
    for number, nets in enumerate(CHANNELS[index]):
        for net in names(nets):
            for riser, x, first, last in RISER_X:
                if riser == net and first <= index <= last:
                    points.setdefault((net, number), []).append(x)
            if net in SPINE_X:
                points.setdefault((net, number), []).append(SPINE_X[net])
    return points


def check(index):
    """Spans of each track, and the stubs that would meet."""
    points = track_points(index)
    spans = {}
    for (net, number), xs in points.items():
        low, high = min(xs) - 0.145, max(xs) + 0.145
        short = 0.72 - (high - low)
        if short > 0:
            low, high = low - short / 2, high + short / 2
        spans[(net, number)] = (low, high)

    # shields and mirrored pairs
    for number, nets in enumerate(CHANNELS[index]):
        if nets.endswith("*"):
            assert len(nets.split()) == 1, f"C{index} track {number}: a shield shares its track"
            spans[(nets[:-1], number)] = (-SPINE_X["VSS"] - 0.145, SPINE_X["VSS"] + 0.145)
    for channel, left, right in MIRRORED:
        if channel == index:
            pairs = zip(sorted(key for key in spans if key[0] == left), sorted(key for key in spans if key[0] == right))
            for a, b in pairs:
                (a_low, a_high), (b_low, b_high) = spans[a], spans[b]
                spans[a] = (min(a_low, -b_high), max(a_high, -b_low))
                spans[b] = (min(b_low, -a_high), max(b_high, -a_low))

    for number, nets in enumerate(CHANNELS[index]):
        on_track = sorted((spans[(net, number)], net) for net in names(nets) if (net, number) in spans)
        missing = [net for net in names(nets) if (net, number) not in spans]
        assert not missing, f"C{index} track {number}: nothing reaches {missing}"
        for ((_, end), net), ((start, _), other) in zip(on_track, on_track[1:]):
            assert start - end >= 0.21, f"C{index} track {number}: {net} and {other} overlap"
    for xa, net_a, below_a in STUBS[index]:
        for xb, net_b, below_b in STUBS[index]:
            if below_a and not below_b and net_a != net_b and abs(xa - xb) < 0.41:
                low, high = landing(index, net_a, True), landing(index, net_b, False)
                assert low < high, f"C{index}: {net_a} at {xa:.2f} from below meets {net_b} at {xb:.2f} from above"
    for net, x, first, last in RISER_X:
        if first <= index <= last:
            listed = any(net in names(nets) for nets in CHANNELS[index])
            assert listed or first < index < last, f"riser {net} ends in C{index}, which has no track for it"
    return spans


def plan():
    """Prints what each channel must carry, for writing the track lists."""
    for index, stubs in enumerate(STUBS):
        print(f"C{index}")
        for side, name in ((True, "below"), (False, "above")):
            nets = {}
            for x, net, from_below in stubs:
                if from_below == side:
                    nets.setdefault(net, []).append(x)
            print(f"  {name}: " + ", ".join(f"{net} {min(xs):.2f}..{max(xs):.2f}" for net, xs in sorted(nets.items())))
        for xa, net_a, below_a in stubs:
            for xb, net_b, below_b in stubs:
                if below_a and not below_b and net_a != net_b and abs(xa - xb) < 0.41:
                    print(f"  {net_a} at {xa:.2f} below {net_b} at {xb:.2f}")


if globals().get("plan_only"):
    plan()
    raise SystemExit(0)

SPANS = [check(index) for index in range(len(ROWS) + 1)]


# ----------------------------------------------------------------------------
# Rows and channels from the bottom up
# ----------------------------------------------------------------------------
def stack():
    edges, bases = [], []
    first = 0.0
    for index, row in enumerate(ROWS):
        bases.append(first)
        last = first + (max(len(CHANNELS[index]), 1) - 1) * PITCH
        tallest = max(item.height for item in ITEMS[index])
        edge = grid(last + SD_CLEAR if row[2] else last + GATE_CLEAR + tallest)
        edges.append(edge)
        first = grid(edge + tallest + GATE_CLEAR if row[2] else edge + SD_CLEAR)
    bases.append(first)
    return edges, bases


EDGES, BASES = stack()


def track_y(index, number):
    return BASES[index] + number * PITCH


# ----------------------------------------------------------------------------
# Devices, wells and stubs
# ----------------------------------------------------------------------------
LANDINGS = {}
for index, (row, items) in enumerate(zip(ROWS, ITEMS)):
    gate_up = row[2]
    sd, gates = (index, index + 1) if gate_up else (index + 1, index)
    inward = -0.1 if gate_up else 0.1
    for item in items:
        line = item.place(EDGES[index], gate_up)
        for x, net in item.terminals:
            y = track_y(sd, landing(sd, net, not gate_up))
            rect("Metal1", x - 0.08, EDGES[index] - inward, x + 0.08, y)
            LANDINGS.setdefault((net, y), []).append(x)
        if item.gate:
            x, net = item.gate
            y = track_y(gates, landing(gates, net, gate_up))
            rect("Metal1", x - 0.08, line, x + 0.08, y)
            LANDINGS.setdefault((net, y), []).append(x)

    # one well for each run of devices on one net
    if row[1] == "p":
        tallest = max(item.height for item in items)
        low, high = (EDGES[index], EDGES[index] + tallest) if gate_up else (EDGES[index] - tallest, EDGES[index])
        runs = []
        for item in items:
            if runs and runs[-1][0] == item.well and item.x - runs[-1][2] < 1.3:
                runs[-1][2] = item.x + item.width
            else:
                runs.append([item.well, item.x, item.x + item.width])
        for well, x1, x2 in runs:
            assert well, f"row {row[0]}: an NMOS or a substrate tie among PMOS"
            rect("NWell", x1 - 0.31, low - 0.31, x2 + 0.31, high + 0.31)

# Stubs of one net that land closer than a via pitch share a Metal1 bar and
# one via.
for (net, y), xs in LANDINGS.items():
    xs = sorted(xs)
    group = [xs[0]]
    for x in xs[1:] + [None]:
        if x is not None and x - group[-1] < 0.48:
            group.append(x)
            continue
        rect("Metal1", group[0] - 0.145, y - 0.105, group[-1] + 0.145, y + 0.105)
        via1(group[0], y)
        group = [x]

# ----------------------------------------------------------------------------
# Metal2 tracks, Metal3 risers and supply spines
# ----------------------------------------------------------------------------
# The MIM's place is needed here, since the VSS spine reaches down to the
# strap of its bottom plate.
def capacitor_place():
    side, length = SIZES["XC_REFS"][:2]
    assert side == length, "the MIM is drawn square"
    plate, inset = 0.6, 0.135
    riser, = [x for net, x, first, last in RISER_X if net == "REFS" and first == last == 3]
    island = track_y(3, landing(3, "REFS", True))
    x = grid(-side / 2)
    y = grid(island - 0.31 - 0.3 - plate - side)
    return side, plate, inset, riser, island, x, y, y - plate + 0.4


CAPACITOR = capacitor_place()
SPINE_REACH = {"VSS": [CAPACITOR[-1]]}

WIRES = {}
for index, spans in enumerate(SPANS):
    for (net, number), (low, high) in sorted(spans.items()):
        y = track_y(index, number)
        rect("Metal2", low, y - 0.10, high, y + 0.10)
        WIRES.setdefault(net, ("Metal2", (low + high) / 2, y))

verticals = [(net, x, first, last, RISER) for net, x, first, last in RISER_X]
verticals += [(net, x, 0, len(ROWS), SPINE) for net, x in SPINE_X.items()]
METAL3 = []
for net, x, first, last, width in verticals:
    ys = [track_y(index, number) for index in range(first, last + 1)
          for number, nets in enumerate(CHANNELS[index]) if net in names(nets)]
    reach = ys + (SPINE_REACH.get(net, []) if width == SPINE else [])
    low, high = min(reach) - 0.145, max(reach) + 0.145
    if high - low < 0.75:
        low, high = (low + high) / 2 - 0.375, (low + high) / 2 + 0.375
    for other, other_x, other_low, other_high, other_width in METAL3:
        assert other == net or abs(other_x - x) >= (width + other_width) / 2 + 0.24 or low > other_high + 0.24 \
            or other_low > high + 0.24, f"risers {net} and {other} collide at x = {x:.2f}"
    METAL3.append((net, x, low, high, width))
    rect("Metal3", x - width / 2, low, x + width / 2, high)
    WIRES.setdefault(net, ("Metal3", x, (low + high) / 2))
    for y in ys:
        via2(x, y)


# ----------------------------------------------------------------------------
# Reference capacitor
# ----------------------------------------------------------------------------
# The MIM is centred on the axis over the fold and PMOS input rows, so that
# its Metal5 bottom plate on VSS covers both halves alike. The top plate
# leaves on TopMetal1 to a Metal5 island just above the plate, over a short
# REFS riser that lands on the input channel's REFS track.
def capacitor():
    side, plate, inset, riser, island, x, y, low = CAPACITOR
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{side:.2f}u", "l": f"{side:.2f}u"})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    # top plate
    rect("TopMetal1", riser - 0.85, y + side - inset - 0.5, riser + 0.85, island + 0.63)
    square("TopVia1", riser, island, 0.42)
    square("Metal5", riser, island, 0.62)
    via4(riser, island)
    via3(riser, island)
    square("Metal4", riser, island, 0.62)

    # bottom plate
    spine = SPINE_X["VSS"]
    count = int((side + 2 * plate - 1.2) / 1.2) + 1
    for i in range(count):
        via4(x - plate + 0.6 + i * 1.2, low)
    rect("Metal4", x - plate + 0.455, low - 0.10, spine + 0.145, low + 0.10)
    via3(spine, low)


capacitor()

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
# Ports, and the inner nets that the testbenches probe
LABELS = ["PRE", "SLEN", "SCLK", "VPRE", "ML", "REF", "MATCH", "MATCHB", "VDD", "VDDA", "VSS",
          "CLK", "REFS", "OUTP", "OUTN", "LP", "LN", "PTG"]

for net in LABELS:
    metal, x, y = WIRES[net]
    top.shapes(layout.layer(LAYERS[metal][0], TEXT_PURPOSE)).insert(db.DText(net, db.DTrans(db.DVector(grid(x), grid(y)))))

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
