# ============================================================================
# mlsa.py  Layout of the mlsa sense core
# ============================================================================
import os

import klayout.db as db

# ----------------------------------------------------------------------------
# Device sizes, keyed by schematic instance
# ----------------------------------------------------------------------------
# w and l in um, ng is the finger count over all units of the device. Nets
# are those of the instance's own subcircuit.
SIZES = {
    # instance   type     w     l     ng  drain    gate     source
    # mlsa: reference capacitor (top plate, bottom plate) and clock buffer
    "XC_REFS":  ("cmim", 4.05, 4.05, 1,  "REFS",  None,    "VSS"),
    "XMN_CK1":  ("nmos", 1.0,  0.13, 1,  "SCLKB", "SCLK",  "VSS"),
    "XMP_CK1":  ("pmos", 2.0,  0.13, 1,  "SCLKB", "SCLK",  "VDDA"),
    "XMN_CK2":  ("nmos", 2.0,  0.13, 2,  "CLK",   "SCLKB", "VSS"),
    "XMP_CK2":  ("pmos", 4.0,  0.13, 2,  "CLK",   "SCLKB", "VDDA"),
    # sense_amp: input stages and fold
    "XMN_TAIL": ("nmos", 4.0,  0.13, 4,  "TAIL",  "CLK",   "VSS"),
    "XMN_INP":  ("nmos", 3.0,  0.30, 2,  "DP",    "INP",   "TAIL"),
    "XMN_INN":  ("nmos", 3.0,  0.30, 2,  "DN",    "INN",   "TAIL"),
    "XMP_TAIL": ("pmos", 2.0,  0.13, 2,  "CSP",   "PTG",   "VDDA"),
    "XMP_INP":  ("pmos", 4.0,  0.20, 4,  "FP",    "INP",   "CSP"),
    "XMP_INN":  ("pmos", 4.0,  0.20, 4,  "FN",    "INN",   "CSP"),
    "XMN_FDP":  ("nmos", 1.5,  0.25, 1,  "FP",    "FP",    "VSS"),
    "XMN_FDN":  ("nmos", 1.5,  0.25, 1,  "FN",    "FN",    "VSS"),
    "XMN_FMP":  ("nmos", 3.0,  0.25, 2,  "DP",    "FN",    "TAIL"),
    "XMN_FMN":  ("nmos", 3.0,  0.25, 2,  "DN",    "FP",    "TAIL"),
    "XMN_FRP":  ("nmos", 0.3,  0.13, 1,  "FP",    "CLKB",  "VSS"),
    "XMN_FRN":  ("nmos", 0.3,  0.13, 1,  "FN",    "CLKB",  "VSS"),
    # sense_amp: latch, resets, output inverters
    "XMN_LP":   ("nmos", 1.5,  0.13, 2,  "LP",    "LN",    "DP"),
    "XMN_LN":   ("nmos", 1.5,  0.13, 2,  "LN",    "LP",    "DN"),
    "XMP_LP":   ("pmos", 1.0,  0.13, 1,  "LP",    "LN",    "VDDA"),
    "XMP_LN":   ("pmos", 1.0,  0.13, 1,  "LN",    "LP",    "VDDA"),
    "XMP_RLP":  ("pmos", 0.4,  0.13, 1,  "LP",    "CLK",   "VDDA"),
    "XMP_RLN":  ("pmos", 0.4,  0.13, 1,  "LN",    "CLK",   "VDDA"),
    "XMP_RDP":  ("pmos", 0.4,  0.13, 1,  "DP",    "CLK",   "VDDA"),
    "XMP_RDN":  ("pmos", 0.4,  0.13, 1,  "DN",    "CLK",   "VDDA"),
    "XMN_CKB":  ("nmos", 0.3,  0.13, 1,  "CLKB",  "CLK",   "VSS"),
    "XMP_CKB":  ("pmos", 0.6,  0.13, 1,  "CLKB",  "CLK",   "VDDA"),
    "XMN_OP":   ("nmos", 0.7,  0.13, 1,  "OUTP",  "LP",    "VSS"),
    "XMP_OP":   ("pmos", 1.4,  0.13, 2,  "OUTP",  "LP",    "VDDA"),
    "XMN_ON":   ("nmos", 0.7,  0.13, 1,  "OUTN",  "LN",    "VSS"),
    "XMP_ON":   ("pmos", 1.4,  0.13, 2,  "OUTN",  "LN",    "VDDA"),
    # sense_amp: cut gate and keepers
    "XMP_X1":   ("pmos", 0.5,  0.13, 1,  "XU1",   "OUTP",  "VDDA"),
    "XMP_X2":   ("pmos", 0.5,  0.13, 1,  "DONEB", "OUTN",  "XU1"),
    "XMP_X3":   ("pmos", 0.5,  0.13, 1,  "XU2",   "LP",    "VDDA"),
    "XMP_X4":   ("pmos", 0.5,  0.13, 1,  "DONEB", "LN",    "XU2"),
    "XMN_X1":   ("nmos", 0.5,  0.13, 1,  "DONEB", "OUTP",  "XD1"),
    "XMN_X2":   ("nmos", 0.5,  0.13, 1,  "XD1",   "LN",    "VSS"),
    "XMN_X3":   ("nmos", 0.5,  0.13, 1,  "DONEB", "OUTN",  "XD2"),
    "XMN_X4":   ("nmos", 0.5,  0.13, 1,  "XD2",   "LP",    "VSS"),
    "XMN_DN":   ("nmos", 0.3,  0.13, 1,  "DONE",  "DONEB", "VSS"),
    "XMP_DN":   ("pmos", 0.6,  0.13, 1,  "DONE",  "DONEB", "VDDA"),
    "XMP_G1":   ("pmos", 0.5,  0.13, 1,  "PTG",   "CLK",   "VDDA"),
    "XMP_G2":   ("pmos", 0.5,  0.13, 1,  "PTG",   "DONEB", "VDDA"),
    "XMN_G1":   ("nmos", 1.0,  0.13, 1,  "PTG",   "DONEB", "GS"),
    "XMN_G2":   ("nmos", 1.0,  0.13, 1,  "GS",    "CLK",   "VSS"),
    "XMN_KP1":  ("nmos", 0.3,  0.13, 1,  "LP",    "OUTP",  "KP"),
    "XMN_KP2":  ("nmos", 0.3,  0.13, 1,  "KP",    "DONE",  "VSS"),
    "XMN_KN1":  ("nmos", 0.3,  0.13, 1,  "LN",    "OUTN",  "KN"),
    "XMN_KN2":  ("nmos", 0.3,  0.13, 1,  "KN",    "DONE",  "VSS"),
    # ml_precharge
    "XMN_DRV1": ("nmos", 0.5,  0.13, 1,  "PRE1",  "PRE",   "VSS"),
    "XMP_DRV1": ("pmos", 1.0,  0.13, 1,  "PRE1",  "PRE",   "VDD"),
    "XMN_DRV2": ("nmos", 1.0,  0.13, 1,  "PREN",  "PRE1",  "VSS"),
    "XMP_DRV2": ("pmos", 2.0,  0.13, 1,  "PREN",  "PRE1",  "VDD"),
    "XMN_DRV3": ("nmos", 1.0,  0.13, 1,  "PREB",  "PREN",  "VSS"),
    "XMP_DRV3": ("pmos", 2.0,  0.13, 1,  "PREB",  "PREN",  "VDD"),
    "XMN_SW":   ("nmos", 1.0,  0.13, 1,  "ML",    "PREN",  "VPRE"),
    "XMP_SW":   ("pmos", 2.0,  0.13, 1,  "ML",    "PREB",  "VPRE"),
    # sr_latch
    "XMN_Q1":   ("nmos", 0.7,  0.13, 1,  "Q",     "R",     "VSS"),
    "XMN_Q2":   ("nmos", 0.7,  0.13, 1,  "Q",     "QB",    "VSS"),
    "XMP_Q1":   ("pmos", 2.0,  0.13, 2,  "Q1",    "R",     "VDD"),
    "XMP_Q2":   ("pmos", 2.0,  0.13, 2,  "Q",     "QB",    "Q1"),
    "XMN_QB1":  ("nmos", 0.7,  0.13, 1,  "QB",    "S",     "VSS"),
    "XMN_QB2":  ("nmos", 0.7,  0.13, 1,  "QB",    "Q",     "VSS"),
    "XMP_QB1":  ("pmos", 2.0,  0.13, 2,  "QB1",   "S",     "VDD"),
    "XMP_QB2":  ("pmos", 2.0,  0.13, 2,  "QB",    "Q",     "QB1"),
}

# Subcircuit instances of mlsa and the mlsa nets on their ports. Other nets
# of a subcircuit keep their own name plus the suffix.
BLOCKS = {
    "":         ({}, ""),
    "XPRE_ML":  ({"PRE": "PRE", "VPRE": "VPRE", "ML": "ML", "VDD": "VDDA", "VSS": "VSS"}, "_ML"),
    "XPRE_REF": ({"PRE": "PRE", "VPRE": "REF", "ML": "REFS", "VDD": "VDDA", "VSS": "VSS"}, "_REF"),
    "XAMP":     ({"INP": "ML", "INN": "REFS"}, ""),
    "XFLAG":    ({"S": "OUTP", "R": "OUTN", "Q": "MATCH", "QB": "MATCHB"}, ""),
}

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

LANE_PITCH = 0.42       # Metal2 lanes, and Metal3 risers
UNIT_GAP   = 0.25       # Activ to Activ within a row
CONTACT    = 0.16
VIA        = 0.19
GATE_LINE  = 0.33       # gate contact centre beyond the Activ edge

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
OUTPUT = globals().get("output", os.path.join(ROOT, "build", "gds", "mlsa.gds"))

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
mlsa = layout.create_cell("mlsa")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def grid(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    mlsa.shapes(layer[name]).insert(db.DBox(grid(min(x1, x2)), grid(min(y1, y2)),
                                           grid(max(x1, x2)), grid(max(y1, y2))))


def square(name, x, y, side):
    rect(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def label(metal, text, x, y):
    number = LAYERS[metal][0]
    mlsa.shapes(layout.layer(number, TEXT_PURPOSE)).insert(db.DText(text, db.DTrans(grid(x), grid(y))))


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    mlsa.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(grid(x), grid(y))))
    return cell


# ----------------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------------
# Metal1 pads are drawn wide along the lanes, so that pads on neighbouring
# lanes keep the Metal1 space at one lane pitch.
def via1(x, y):
    square("Via1", x, y, VIA)
    rect("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    rect("Metal2", x - 0.145, y - 0.10, x + 0.145, y + 0.10)


def via2(x, y):
    square("Via2", x, y, VIA)
    rect("Metal2", x - 0.145, y - 0.10, x + 0.145, y + 0.10)
    rect("Metal3", x - 0.10, y - 0.145, x + 0.10, y + 0.145)


def via3(x, y):
    square("Via3", x, y, VIA)
    rect("Metal3", x - 0.10, y - 0.145, x + 0.10, y + 0.145)
    rect("Metal4", x - 0.145, y - 0.10, x + 0.145, y + 0.10)


def via4(x, y):
    square("Via4", x, y, VIA)
    rect("Metal4", x - 0.145, y - 0.10, x + 0.145, y + 0.10)
    rect("Metal5", x - 0.10, y - 0.145, x + 0.10, y + 0.145)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def net_of(block, local):
    ports, suffix = BLOCKS[block]
    if local in ports:
        return ports[local]
    if local in ("VSS", "VDDA", "VDD") and block in ("", "XAMP", "XFLAG"):
        return local
    return local + suffix


class Unit:
    """One PCell: a whole device or one unit of a split device."""

    def __init__(self, path, units=1, mirror=False, dummy=None):
        block, _, instance = path.rpartition("/")
        kind, width, length, fingers, drain, gate, source = SIZES[instance]
        self.name = path
        self.kind = kind
        self.length = length
        if dummy:
            self.fingers = 1
            self.finger_width = grid(width / fingers)
            drain = gate = source = dummy
            block = ""
        else:
            assert fingers % units == 0, f"{path}: {fingers} fingers in {units} units"
            self.fingers = fingers // units
            self.finger_width = grid(width / fingers)
        assert self.finger_width >= 0.3 - 1e-9, f"{path}: finger under 0.3 um draws no contacts"
        assert abs(self.finger_width * 100 - round(self.finger_width * 100)) < 1e-6, f"{path}: finger off the 10 nm grid"
        self.pitch = length + 2 * 0.11 + CONTACT
        self.width = self.fingers * self.pitch + 0.30
        drain, gate, source = (net_of(block, net) for net in (drain, gate, source))
        # A mirrored unit with an odd finger count has its drain on the left.
        order = [drain, source] if mirror and self.fingers % 2 else [source, drain]
        self.stripe_nets = [order[i % 2] for i in range(self.fingers + 1)]
        self.gate_net = gate

    def place(self, x, y, gate_up):
        self.x = x
        pcell(self.kind, x, y, w=f"{self.finger_width * self.fingers:.3f}u", l=f"{self.length:.3f}u",
              ng=self.fingers)
        wf = self.finger_width
        first = x + 0.34
        last = x + 0.34 + (self.fingers - 1) * self.pitch + self.length
        centre = x + self.width / 2
        if gate_up:
            bar, line = (y + wf + 0.14, y + wf + 0.50), y + wf + GATE_LINE
        else:
            bar, line = (y - 0.50, y - 0.14), y - GATE_LINE
        rect("GatPoly", first, bar[0], last, bar[1])
        rect("GatPoly", centre - 0.15, bar[0], centre + 0.15, bar[1])
        square("Cont", centre, line, CONTACT)
        rect("Metal1", centre - 0.18, line - 0.13, centre + 0.18, line + 0.13)
        self.gate = (centre, line)
        self.stripes = [x + 0.15 + i * self.pitch for i in range(self.fingers + 1)]
        self.top = y + wf
        self.bottom = y


class Tie:
    """A well tie at the end of a row, wired like a source stripe."""

    def __init__(self, net, height=0.6):
        self.name = f"tie {net}"
        self.width = 0.46
        self.finger_width = height
        self.stripe_nets = [net]
        self.gate_net = None

    def place(self, x, y, gate_up):
        height = self.finger_width
        rect("Activ", x, y, x + self.width, y + height)
        count = max(1, int((height - 0.14 + 0.18) / 0.34))
        for i in range(count):
            square("Cont", x + self.width / 2, y + height / 2 + (i - (count - 1) / 2) * 0.34, CONTACT)
        rect("Metal1", x + self.width / 2 - 0.08, y, x + self.width / 2 + 0.08, y + height)
        self.x = x
        self.stripes = [x + self.width / 2]
        self.top, self.bottom = y + height, y


# ----------------------------------------------------------------------------
# Rows, lanes, rails and risers
# ----------------------------------------------------------------------------
class Lane:
    """A Metal2 lane. A net written NET*G spans, with every other starred net
    of group G in its channel, the same width on both sides of the axis."""

    def __init__(self, nets, y):
        tokens = [token.partition("*") for token in nets.split()]
        self.nets = [net for net, _, _ in tokens]
        self.groups = {net: group for net, star, group in tokens if star}
        self.y = y
        self.points = {net: [] for net in self.nets}
        self.terminals = {net: [] for net in self.nets}

    def add(self, net, x, terminal=False):
        self.points[net].append(x)
        if terminal:
            self.terminals[net].append(x)


class Rail:
    """A tie strip under a Metal1 rail; terminals of its net run into it in Metal1."""

    def __init__(self, kind, net, y, x1, x2):
        self.net, self.y = net, y
        self.nets = [net]
        self.points = {net: []}
        height = 0.36
        self.bottom, self.top = y - height / 2, y + height / 2
        if kind == "p":
            pcell("ptap1", x1, self.bottom, w=f"{x2 - x1:.3f}u", l=f"{height:.3f}u")
        else:
            # ntap1 brings a buried n-layer and a generic well label, so the
            # well ties are drawn here.
            rect("Activ", x1, self.bottom, x2, self.top)
            count = int((x2 - x1 - 0.30) / 0.36) + 1
            start = (x1 + x2) / 2 - (count - 1) * 0.36 / 2
            for i in range(count):
                square("Cont", start + i * 0.36, y, CONTACT)
        rect("Metal1", x1, y - 0.15, x2, y + 0.15)

    def add(self, net, x, terminal=False):
        self.points[net].append(x)


class Channel:
    def __init__(self, name, lanes, gap=0.0, below=0, above=0):
        self.name = name
        self.specs = lanes
        self.gap = gap
        self.below = below
        self.above = above
        self.lanes = []

    def build(self, y0):
        self.lanes = [Lane(spec, y0 + i * LANE_PITCH) for i, spec in enumerate(self.specs)]
        return self.lanes


class Row:
    def __init__(self, name, gate_up, slots, symmetric=True):
        self.name = name
        self.gate_up = gate_up
        self.symmetric = symmetric
        self.units = [slot if isinstance(slot, (Unit, Tie)) else Unit(slot) for slot in slots]

    def place(self, bottom):
        """bottom: the Activ bottom of the row's widest finger."""
        total = sum(unit.width for unit in self.units) + UNIT_GAP * (len(self.units) - 1)
        widths = [round(unit.width, 3) for unit in self.units]
        assert not self.symmetric or widths == widths[::-1], f"row {self.name} is not symmetric: {widths}"
        x = -total / 2
        tallest = max(unit.finger_width for unit in self.units)
        for unit in self.units:
            y = bottom + tallest - unit.finger_width if self.gate_up else bottom
            unit.place(grid(x), grid(y), self.gate_up)
            x += unit.width + UNIT_GAP
        self.x1, self.x2 = -total / 2, total / 2
        self.bottom = min(unit.bottom for unit in self.units)
        self.top = max(unit.top for unit in self.units)


def M(path, units=1, mirror=False):
    return Unit(path, units, mirror)


def DUMMY(path, net):
    return Unit(path, dummy=net)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows of devices, bottom to top, mirror-symmetric about x = 0 (the pairs'
# axis) with ML's side on the left. A row faces one channel with its gates
# and the other with its sources and drains, and every terminal runs
# straight to the lane or rail of its net. Lanes are listed bottom to top;
# nets that share a lane take disjoint spans.
STACK = [
    ("rail", "p", "VSS"),
    ("channel", Channel("C0", ["VPRE PREB_ML PRE1_ML SCLKB PRE1_REF PREB_REF REF",
                               "ML PREN_ML CLK PREN_REF REFS"], above=2, gap=0.36)),
    ("row", Row("precharge_n", True, [
        "XPRE_ML/XMN_SW", "XPRE_ML/XMN_DRV3", "XPRE_ML/XMN_DRV2", "XPRE_ML/XMN_DRV1",
        "XMN_CK1", "XMN_CK2",
        M("XPRE_REF/XMN_DRV1", mirror=True), M("XPRE_REF/XMN_DRV2", mirror=True),
        M("XPRE_REF/XMN_DRV3", mirror=True), M("XPRE_REF/XMN_SW", mirror=True)], symmetric=False)),
    ("channel", Channel("C1", ["PRE", "PRE1_ML PRE1_REF", "PREN_ML SCLKB PREN_REF", "PREB_ML SCLK PREB_REF"])),
    ("well", "VDDA"),
    ("row", Row("precharge_p", False, [
        "XPRE_ML/XMP_SW", "XPRE_ML/XMP_DRV3", "XPRE_ML/XMP_DRV2", "XPRE_ML/XMP_DRV1",
        "XMP_CK1", "XMP_CK2",
        M("XPRE_REF/XMP_DRV1", mirror=True), M("XPRE_REF/XMP_DRV2", mirror=True),
        M("XPRE_REF/XMP_DRV3", mirror=True), M("XPRE_REF/XMP_SW", mirror=True)], symmetric=False)),
    ("channel", Channel("C2", ["VPRE PREB_ML PRE1_ML SCLKB PRE1_REF PREB_REF REF",
                               "ML PREN_ML CLK PREN_REF REFS"], below=2)),
    ("rail", "n", "VDDA"),
    ("end",),
    ("rail", "p", "VSS"),
    ("channel", Channel("C3", ["CLK", "VSS*b", "ML*a", "REFS*a", "VSS*b"])),
    ("row", Row("input_n", False, [
        M("XAMP/XMN_TAIL", 2), DUMMY("XAMP/XMN_INP", "VSS"),
        M("XAMP/XMN_INP", 2), M("XAMP/XMN_INN", 2),
        M("XAMP/XMN_INN", 2, mirror=True), M("XAMP/XMN_INP", 2, mirror=True),
        DUMMY("XAMP/XMN_INN", "VSS"), M("XAMP/XMN_TAIL", 2)])),
    ("channel", Channel("C4", ["TAIL*a", "DP*b", "DN*b", "TAIL*a", "VSS", "FP FN"])),
    ("row", Row("fold", True, [
        "XAMP/XMN_FRP", "XAMP/XMN_FDP", "XAMP/XMN_FMP",
        "XAMP/XMN_FMN", M("XAMP/XMN_FDN", mirror=True), M("XAMP/XMN_FRN", mirror=True)])),
    ("channel", Channel("C5", ["CLKB", "CSP*c", "FP*b", "FN*b", "FP*b", "FN*b", "CSP*c"])),
    ("well", "CSP"),
    ("row", Row("input_p", True, [
        Tie("CSP"), DUMMY("XAMP/XMP_INP", "CSP"),
        M("XAMP/XMP_INP", 2), M("XAMP/XMP_INN", 2),
        M("XAMP/XMP_INN", 2, mirror=True), M("XAMP/XMP_INP", 2, mirror=True),
        DUMMY("XAMP/XMP_INN", "CSP"), Tie("CSP")])),
    ("end",),
    ("channel", Channel("C6", ["CSP", "VSS*b", "ML*a", "REFS*a", "VSS*b", "LP", "LN", "VSS*b", "CLK", "PTG"],
                        gap=2.42)),
    ("well", "VDDA"),
    ("row", Row("latch_p", False, [
        "XAMP/XMP_OP", "XAMP/XMP_RDP", "XAMP/XMP_RLP", M("XAMP/XMP_LP", mirror=True),
        "XAMP/XMP_TAIL",
        "XAMP/XMP_LN", M("XAMP/XMP_RLN", mirror=True), M("XAMP/XMP_RDN", mirror=True), "XAMP/XMP_ON"])),
    ("channel", Channel("C7", ["OUTP DP LP CSP LN DN OUTN"], below=1)),
    ("rail", "n", "VDDA"),
    ("end",),
    ("rail", "p", "VSS"),
    ("channel", Channel("C8", ["OUTP DONE CLKB OUTN", "KP KN", "LP LN", "DP DN"], above=1)),
    ("row", Row("latch_n", True, [
        M("XAMP/XMN_OP", mirror=True), "XAMP/XMN_KP2", M("XAMP/XMN_KP1", mirror=True), "XAMP/XMN_LP",
        "XAMP/XMN_DN", M("XAMP/XMN_CKB", mirror=True),
        "XAMP/XMN_LN", "XAMP/XMN_KN1", M("XAMP/XMN_KN2", mirror=True), "XAMP/XMN_ON"])),
    ("channel", Channel("C9", ["OUTP DONEB OUTN", "MATCH", "LP", "LN", "MATCHB", "DONE", "CLK"])),
    ("row", Row("cut_n", False, [
        "XFLAG/XMN_QB1", M("XFLAG/XMN_QB2", mirror=True), "XAMP/XMN_X1", M("XAMP/XMN_X2", mirror=True),
        "XAMP/XMN_G1", M("XAMP/XMN_G2", mirror=True),
        "XAMP/XMN_X4", M("XAMP/XMN_X3", mirror=True), "XFLAG/XMN_Q2", M("XFLAG/XMN_Q1", mirror=True)])),
    ("channel", Channel("C10", ["DONEB", "PTG", "MATCHB XD1 GS XD2 MATCH"], below=1)),
    ("rail", "p", "VSS"),
    ("well", "VDDA"),
    ("rail", "n", "VDDA"),
    ("channel", Channel("C11", ["PTG", "DONE CLKB", "DONEB", "XU2", "XU1"], above=1)),
    # X1 and X2 sit side by side on the axis so that the stack node XU1,
    # which drifts once DONE has risen, stays short.
    ("row", Row("cut_p", True, [
        "XAMP/XMP_G1", "XAMP/XMP_DN", "XAMP/XMP_X3", "XAMP/XMP_X1",
        "XAMP/XMP_X2", "XAMP/XMP_X4", "XAMP/XMP_CKB", "XAMP/XMP_G2"])),
    ("end",),
    ("channel", Channel("C12", ["CLK", "DONEB", "LP LN", "OUTP OUTN", "MATCH", "MATCHB"], gap=2.42)),
    ("well", "VDD"),
    ("row", Row("flag_p", False, [
        Tie("VDD"), "XFLAG/XMP_QB1", "XFLAG/XMP_QB2",
        M("XFLAG/XMP_Q2", mirror=True), M("XFLAG/XMP_Q1", mirror=True), Tie("VDD")])),
    ("end",),
    ("channel", Channel("C13", ["QB1 Q1", "MATCHB MATCH", "VDD"], below=3)),
]

# Metal3 risers join the lanes of their net in the channels named. The
# drifting nodes (CSP, FP, FN) run short and away from nets that VDDA holds
# high once the amplifier has decided. PTG, which falls with the clock, has
# a riser on each side so that it couples into LP and LN alike.
RISERS = [
    # net         x       channels
    ("SCLKB",    -0.42,  "C0:C2"),
    ("PRE1_ML",  -1.665, "C0:C2"),  ("PRE1_REF",  1.665, "C0:C2"),
    ("PREN_ML",  -2.775, "C0:C2"),  ("PREN_REF",  2.775, "C0:C2"),
    ("PREB_ML",  -3.885, "C0:C2"),  ("PREB_REF",  3.885, "C0:C2"),
    ("VPRE",     -5.505, "C0:C2"),  ("REF",       5.505, "C0:C2"),
    ("ML",       -4.56,  "C0:C6"),  ("REFS",      4.56,  "C0:C6"),
    ("CLK",       0.84,  "C0:C3"),
    ("CLK",      -5.5,   "C3:C12"), ("CLK",       5.5,   "C3:C12"),
    ("TAIL",      0.0,   "C4"),
    ("FP",       -2.52,  "C4:C5"),  ("FN",        2.52,  "C4:C5"),
    ("DP",       -3.36,  "C4:C8"),  ("DN",        3.36,  "C4:C8"),
    ("CSP",       0.0,   "C5:C7"),
    ("CLKB",      0.42,  "C5:C11"),
    ("PTG",      -0.84,  "C6:C11"), ("PTG",       0.84,  "C6:C11"),
    ("LP",       -1.68,  "C6:C12"), ("LN",        1.68,  "C6:C12"),
    ("OUTP",     -4.14,  "C7:C12"), ("OUTN",      4.14,  "C7:C12"),
    ("DONE",     -0.42,  "C8:C11"),
    ("DONEB",     0.0,   "C9:C12"),
    ("MATCHB",   -4.74,  "C9:C13"), ("MATCH",     4.74,  "C9:C13"),
]


# ----------------------------------------------------------------------------
# Stack builder
# ----------------------------------------------------------------------------
def half_width():
    rows = [entry[1] for entry in STACK if entry[0] == "row"]
    return max(sum(unit.width for unit in row.units) + UNIT_GAP * (len(row.units) - 1) for row in rows) / 2


# The supply spines run just outside the outermost risers, and the rails
# and rail wells reach just past the spines.
SPINE_WIDTH = 0.5
SPINE = grid(max(abs(x) for _, x, _ in RISERS) + 0.1 + 0.24 + SPINE_WIDTH / 2)
SPINES = {"VDDA": -SPINE, "VSS": SPINE}
EDGE = grid(max(half_width() + 0.31, SPINE + 0.36))


def build():
    items = []
    wells = []
    previous = None
    activ_top = None
    for entry in STACK:
        kind = entry[0]
        if kind == "rail":
            if previous is None:
                centre = 0.21
            elif isinstance(previous, Rail):
                centre = previous.y + 0.84
            else:
                centre = max(previous.lanes[-1].y + 0.44, activ_top + 0.51)
            item = Rail(entry[1], entry[2], grid(centre), -EDGE, EDGE)
            activ_top = item.top
        elif kind == "channel":
            item = entry[1]
            if isinstance(previous, Rail):
                first = previous.y + 0.44
            elif previous.gate_up:
                first = previous.top + GATE_LINE
            else:
                first = max(previous.top + 0.105 - item.below * LANE_PITCH, previous.bottom + 0.145)
            item.build(grid(first))
        elif kind == "row":
            item = entry[1]
            lanes = previous.lanes
            if not item.gate_up:
                bottom = lanes[-1].y + GATE_LINE
            elif previous.above:
                bottom = lanes[-previous.above].y - 0.145
            else:
                bottom = lanes[-1].y + 0.105
            bottom = max(bottom, activ_top + previous.gap)
            item.place(grid(bottom))
            activ_top = item.top
        elif kind == "well":
            wells.append([entry[1], len(items), None])
            continue
        else:
            wells[-1][2] = len(items) - 1
            continue
        items.append(item)
        previous = item
    return items, wells


ITEMS, WELLS = build()


# ----------------------------------------------------------------------------
# Wells
# ----------------------------------------------------------------------------
# A well with a rail spans the rows; one without keeps to its row, which
# holds the well's own capacitance (CSP's) down.
for net, first, last in WELLS:
    low, high = ITEMS[first], ITEMS[last]
    bottom = low.bottom - (0.24 if isinstance(low, Rail) else 0.31)
    top = high.top + (0.24 if isinstance(high, Rail) else 0.31)
    if any(isinstance(item, Rail) for item in ITEMS[first:last + 1]):
        left, right = -EDGE - 0.24, EDGE + 0.24
    else:
        left = min(row.x1 for row in ITEMS[first:last + 1]) - 0.31
        right = max(row.x2 for row in ITEMS[first:last + 1]) + 0.31
    rect("NWell", left, bottom, right, top)


# ----------------------------------------------------------------------------
# Terminals to lanes and rails
# ----------------------------------------------------------------------------
def targets(index, step):
    """Lanes and rails on one side of the row at ITEMS[index], nearest first."""
    found = []
    position = index + step
    while 0 <= position < len(ITEMS) and not isinstance(ITEMS[position], Row):
        item = ITEMS[position]
        if isinstance(item, Rail):
            found.append(item)
        else:
            found += item.lanes if step > 0 else item.lanes[::-1]
        position += step
    return found


def run_to(net, x, start, candidates, where):
    for target in candidates:
        if net in target.nets:
            reach = 0.105 if isinstance(target, Lane) else 0.0
            end = target.y + (reach if target.y > start else -reach)
            rect("Metal1", x - 0.08, start, x + 0.08, end)
            target.add(net, x, terminal=True)
            return
    raise AssertionError(f"{where}: no lane or rail for {net}")


for index, item in enumerate(ITEMS):
    if not isinstance(item, Row):
        continue
    up, down = targets(index, 1), targets(index, -1)
    gate_side, drain_side = (up, down) if item.gate_up else (down, up)
    for unit in item.units:
        if unit.gate_net:
            x, line = unit.gate
            run_to(unit.gate_net, x, line, gate_side, f"{unit.name} gate")
        edge = unit.bottom if item.gate_up else unit.top
        for x, net in zip(unit.stripes, unit.stripe_nets):
            run_to(net, x, edge, drain_side, f"{unit.name} {net}")


# ----------------------------------------------------------------------------
# Risers and spines
# ----------------------------------------------------------------------------
def lanes_of(net, span):
    names = [item.name for item in ITEMS if isinstance(item, Channel)]
    first, _, last = span.partition(":")
    chosen = names[names.index(first):names.index(last or first) + 1] if span else names
    found = []
    for item in ITEMS:
        if isinstance(item, Rail) and item.net == net and not span:
            found.append(item)
        elif isinstance(item, Channel) and item.name in chosen:
            found += [lane for lane in item.lanes if net in lane.nets]
    return found


WIRES = {}
spans = []
for net, x, span, width in [(*riser, 0.2) for riser in RISERS] + [(net, x, "", SPINE_WIDTH) for net, x in SPINES.items()]:
    stops = lanes_of(net, span)
    assert len(stops) > 1, f"riser {net} at {x} reaches {len(stops)} lane"
    low = min(stop.y for stop in stops) - 0.145
    high = max(stop.y for stop in stops) + 0.145
    for other, other_x, other_low, other_high, other_width in spans:
        if other != net and abs(other_x - x) < (width + other_width) / 2 + 0.21 \
                and low < other_high + 0.21 and other_low < high + 0.21:
            raise AssertionError(f"risers {net} and {other} collide at x = {x}")
    spans.append((net, x, low, high, width))
    rect("Metal3", x - width / 2, low, x + width / 2, high)
    WIRES.setdefault(net, []).append(("Metal3", x, (low + high) / 2))
    for stop in stops:
        if isinstance(stop, Rail):
            via1(x, stop.y)
            rect("Metal2", x - 0.36, stop.y - 0.10, x + 0.36, stop.y + 0.10)
        via2(x, stop.y)
        stop.add(net, x)


# ----------------------------------------------------------------------------
# Lanes
# ----------------------------------------------------------------------------
# A segment shorter than the Metal2 minimum area allows grows away from its
# nearer neighbour. Terminals of one net that land closer than a via pitch
# share a Metal1 bar and one via.
MIN_SEGMENT = 0.72

for item in ITEMS:
    if not isinstance(item, Channel):
        continue
    reach = {}
    for lane in item.lanes:
        for net, group in lane.groups.items():
            reach[group] = max([reach.get(group, 0)] + [abs(x) for x in lane.points[net]])
    for lane in item.lanes:
        segments = []
        for net in lane.nets:
            points = sorted(lane.points[net])
            if net in lane.groups:
                points += [-reach[lane.groups[net]], reach[lane.groups[net]]]
            else:
                assert len(points) > 1, f"{item.name}: {net} has one connection"
            segments.append([min(points) - 0.145, max(points) + 0.145, net])
            previous = last = None
            for x in sorted(lane.terminals[net]):
                if previous is not None and x - previous < 0.5:
                    rect("Metal1", previous - 0.145, lane.y - 0.105, x + 0.145, lane.y + 0.105)
                if last is None or x - last >= 0.41:
                    via1(x, lane.y)
                    last = x
                previous = x
        segments.sort()
        for i, segment in enumerate(segments):
            short = MIN_SEGMENT - (segment[1] - segment[0])
            if short > 0:
                left = segment[0] - segments[i - 1][1] if i else 99
                right = segments[i + 1][0] - segment[1] if i + 1 < len(segments) else 99
                if left > right:
                    segment[0] -= short
                else:
                    segment[1] += short
        for (_, right, net), (left, _, other) in zip(segments, segments[1:]):
            assert left - right >= 0.21, f"{item.name}: {net} and {other} overlap"
        for left, right, net in segments:
            rect("Metal2", left, lane.y - 0.10, right, lane.y + 0.10)
            WIRES.setdefault(net, []).append(("Metal2", (left + right) / 2, lane.y))


# ----------------------------------------------------------------------------
# Reference capacitor
# ----------------------------------------------------------------------------
# The MIM sits over the precharge rows on the REFS side, its Metal5 bottom
# plate on VSS. The top plate leaves on TopMetal1 to a Metal5 island just
# above the plate, straight over the REFS riser, so that no REFS wire runs
# under the plate.
def capacitor():
    side = SIZES["XC_REFS"][1]
    assert SIZES["XC_REFS"][2] == side, "the MIM is drawn square"
    plate = 0.6                                     # Metal5 beyond the MIM
    inset = 0.135                                   # TopMetal1 inside the MIM
    riser = [x for net, x, *_ in RISERS if net == "REFS"][0]
    x = grid(riser + 0.63 - (side - inset))
    y = grid(ITEMS[0].top + 1.0)
    pcell("cmim", x, y, w=f"{side:.2f}u", l=f"{side:.2f}u")

    # top plate
    island = grid(y + side + plate + 0.3 + 0.31)
    right = x + side - inset
    rect("TopMetal1", right - 1.64, y + side - inset - 0.5, right, island + 0.63)
    square("TopVia1", riser, island, 0.42)
    square("Metal5", riser, island, 0.62)
    via4(riser, island)
    via3(riser, island)
    square("Metal4", riser, island, 0.62)

    # bottom plate
    spine = SPINES["VSS"]
    low = y - plate + 0.4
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
LABELS = ["PRE", "SCLK", "VPRE", "ML", "REF", "MATCH", "MATCHB", "VDD", "VDDA", "VSS",
          "CLK", "REFS", "OUTP", "OUTN", "LP", "LN", "PTG"]

for net in LABELS:
    metal, x, y = WIRES[net][0]
    label(metal, net, x, y)


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
