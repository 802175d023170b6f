# ============================================================================
# mlsa.py  Mirror-symmetric layout of the mlsa sense core
# ============================================================================
import os
import re
from contextlib import contextmanager

import klayout.db as db

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
OUTPUT = globals().get("output", os.path.join(ROOT, "build", "gds", "mlsa.gds"))


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------
# Devices are flattened one level with their sizes. A net inside a block
# keeps its own name, which must not clash with another block's.
def read_subckts(path, found):
    text = open(path).read().replace("\n+", " ")
    for include in re.findall(r"^\.include\s+(\S+)", text, re.M | re.I):
        read_subckts(os.path.join(os.path.dirname(path), include), found)
    for name, ports, body in re.findall(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I):
        lines = [line.split("$")[0].split() for line in body.splitlines()]
        found[name] = (ports.split(), [line for line in lines if line and line[0][0] in "Xx"])
    return found


def flatten():
    subckts = read_subckts(os.path.join(ROOT, "ip", "mlsa.sp"), {})
    found = {}
    for words in subckts["mlsa"][1]:
        nets = [word for word in words[1:] if "=" not in word]
        ports, body = subckts.get(nets[-1], ([], [words]))
        mapping = dict(zip(ports, nets[:-1]))
        for inner in body:
            local = [word for word in inner[1:] if "=" not in word]
            path = words[0] if inner is words else f"{words[0]}/{inner[0]}"
            sizes = dict(word.lower().rstrip("u").split("=") for word in inner if "=" in word)
            found[path] = dict(model=local[-1], nets=[mapping.get(net, net) for net in local[:-1]],
                               w=float(sizes.get("w", 0)), l=float(sizes.get("l", 0)), ng=int(sizes.get("ng", 1)))
    return found


DEVICES = flatten()

# ----------------------------------------------------------------------------
# Layers and shapes
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METAL = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUT = ["Cont", "Via1", "Via2", "Via3", "Via4"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("mlsa")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

# Inside a mirrored block every shape and device also lands mirrored on the
# right, where the mirrored devices take the partner nets.
SIDES = [1]


@contextmanager
def mirrored():
    SIDES[:] = [1, -1]
    yield
    SIDES[:] = [1]


def grid(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    for sign in SIDES:
        box = db.DBox(grid(min(sign * x1, sign * x2)), grid(min(y1, y2)),
                      grid(max(sign * x1, sign * x2)), grid(max(y1, y2)))
        top.shapes(layer[name]).insert(box)


def square(name, x, y, side):
    rect(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def wire(level, *points, width=None):
    """Manhattan path through the points on Metal<level>, or poly at 0."""
    half = (width or (0.16 if level < 2 else 0.20)) / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(METAL[level], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(x, y, low=1, high=2, tall=False):
    """Vias from Metal<low> up to Metal<high>; end pads lie along each
    layer's direction (odd metals run vertically), inner pads are squares
    of the minimum area; a tall Metal1 pad meets the area alone."""
    if tall:
        rect("Metal1", x - 0.105, y - 0.215, x + 0.105, y + 0.215)
    for level in range(low, high):
        square(CUT[level], x, y, 0.19)
    for level in range(low, high + 1):
        if low < level < high:
            square(METAL[level], x, y, 0.38)
        elif level % 2:
            half = 0.105 if level == 1 else 0.10
            rect(METAL[level], x - half, y - 0.145, x + half, y + 0.145)
        else:
            rect(METAL[level], x - 0.145, y - 0.10, x + 0.145, y + 0.10)


# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------
# A unit is one PCell: a whole device, part of a split device or a dummy.
# Its stripes alternate source and drain from the left, or drain and source.
VARIANTS = {}
PLACED = []


def variant(kind, width, length, fingers):
    key = (kind, round(width, 3), length, fingers)
    if key not in VARIANTS:
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": str(fingers)})
        activ = cell.dbbox_per_layer(layer["Activ"])
        stripes = sorted({round(shape.dbox.center().x, 3) for shape in cell.shapes(layer["Metal1"]).each()})
        poly = sorted({(round(s.dbox.left, 3), round(s.dbox.right, 3)) for s in cell.shapes(layer["GatPoly"]).each()})
        assert len(stripes) == fingers + 1 and len(poly) == fingers, f"{key}: contacts not drawn"
        VARIANTS[key] = (cell, activ, stripes, poly)
    return VARIANTS[key]


class Unit:
    def __init__(self, path, fingers=None, first="s", gate="n", at="mid", dummy=None):
        path = path if path in DEVICES else "XAMP/" + path
        device = DEVICES[path]
        drain, gate_net, source, self.body = device["nets"]
        if dummy:
            drain = gate_net = source = dummy
        self.path, self.dummy, self.side, self.at = path, dummy, gate, at
        self.kind = "pmos" if "pmos" in device["model"] else "nmos"
        self.fingers = fingers or device["ng"]
        finger = grid(device["w"] / device["ng"])
        self.cell, activ, self.offsets, self.poly = variant(self.kind, finger * self.fingers, device["l"],
                                                            self.fingers)
        order = [source, drain] if first == "s" else [drain, source]
        self.nets = [order[index % 2] for index in range(self.fingers + 1)]
        self.width, self.height = activ.width(), activ.height()

    def place(self, x, y):
        self.x, self.y, self.sides = grid(x), grid(y), list(SIDES)
        PLACED.append(self)
        for sign in SIDES:
            mirror = db.DTrans.M90 if sign < 0 else db.DTrans.R0
            top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(mirror, db.DVector(sign * self.x, self.y))))
        self.stripes = [(self.x + offset, net) for offset, net in zip(self.offsets, self.nets)]
        self.top, self.right = self.y + self.height, self.x + self.width
        self.contact()

    def contact(self):
        """Poly bar over the finger ends and one contact on it; a number
        for at picks a finger, a float is the contact's x."""
        sign = 1 if self.side == "n" else -1
        edge = self.top if sign > 0 else self.y
        fingers = [(self.x + left, self.x + right) for left, right in self.poly]
        if isinstance(self.at, float):
            x = self.at
        elif isinstance(self.at, int):
            x = sum(fingers[self.at]) / 2
        else:
            x = {"mid": (fingers[0][0] + fingers[-1][1]) / 2, "left": self.x - 0.2, "right": self.right + 0.2}[self.at]
        self.gate = (grid(x), grid(edge + sign * 0.31))
        rect("GatPoly", min(fingers[0][0], x - 0.15), edge + sign * 0.08, max(fingers[-1][1], x + 0.15),
             edge + sign * 0.48)
        square("Cont", *self.gate, 0.16)
        rect("Metal1", x - 0.08, self.gate[1] - 0.13, x + 0.08, self.gate[1] + 0.13)
        if self.dummy:
            stripe = min((abs(sx - x), sx) for sx, _ in self.stripes)[1]
            wire(1, (stripe, edge), (stripe, self.gate[1]))
            rect("Metal1", min(stripe, x) - 0.08, self.gate[1] - 0.13, max(stripe, x) + 0.08, self.gate[1] + 0.13)

    def pin(self, net, index=0):
        return self.pins(net)[index]

    def pins(self, net):
        return [x for x, other in self.stripes if other == net]


def row(units, x=None, y=0.0, align="bottom", gap=0.25, right=None):
    """Units left to right from x, or ending at right, or centred on the
    axis, sharing diffusion where the facing stripes carry one net."""
    offsets, cursor, previous = [], 0.0, None
    for unit in units:
        if previous:
            shared = previous.nets[-1] == unit.nets[0] and abs(previous.height - unit.height) < 1e-6 \
                and previous.kind == unit.kind
            cursor += previous.width - 0.3 if shared else previous.width + gap
        offsets.append(cursor)
        previous = unit
    total = cursor + units[-1].width
    left = right - total if right is not None else -total / 2 if x is None else x
    for unit, offset in zip(units, offsets):
        unit.place(left + offset, y if align == "bottom" else y - unit.height)
    return units


U = Unit


def box(units, margin=0.0):
    return (min(u.x for u in units) - margin, min(u.y for u in units) - margin,
            max(u.right for u in units) + margin, max(u.top for u in units) + margin)


def tie(kind, x1, y1, x2, y2):
    """Tap of contacts along its long side; kind p ties the substrate."""
    rect("Activ", x1, y1, x2, y2)
    if kind == "p":
        rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    along, x, y = x2 - x1 > y2 - y1, (x1 + x2) / 2, (y1 + y2) / 2
    length = (x2 - x1) if along else (y2 - y1)
    count = max(1, int((length - 0.14) / 0.36))
    start = (length - (count - 1) * 0.36) / 2
    reach = min(start - 0.13, 0)
    for offset in [start + index * 0.36 for index in range(count)]:
        square("Cont", *((x1 + offset, y) if along else (x, y1 + offset)), 0.16)
    if along:
        rect("Metal1", x1 + reach, y - 0.08, x2 - reach, y + 0.08)
    else:
        rect("Metal1", x - 0.08, y1 + reach, x + 0.08, y2 - reach)


def cover(name, units, grow=(0, 0), both=False):
    """P implant or n-well over the units, grown at the bottom and top;
    both spans the mirror image of the units too."""
    margin = (0.18, 0.3) if name == "pSD" else (0.31, 0.31)
    x1, y1, x2, y2 = box(units)
    if both:
        x1, x2 = -max(-x1, x2), max(-x1, x2)
    rect(name, x1 - margin[0], y1 - margin[1] - grow[0], x2 + margin[0], y2 + margin[1] + grow[1])


# ----------------------------------------------------------------------------
# Wiring helpers
# ----------------------------------------------------------------------------
def hook(x, y_from, y_line, level=2, wide=False):
    """Metal1 from a stripe or contact to a line, and vias up to it; a
    short hook gets a pad of the minimum area, tall or wide."""
    wire(1, (x, y_from), (x, y_line))
    if abs(y_line - y_from) < 0.2:
        rect("Metal1", x - (0.21 if wide else 0.105), y_line - (0.13 if wide else 0.215),
             x + (0.21 if wide else 0.105), y_line + (0.13 if wide else 0.215))
    via(x, y_line, 1, level)


def line(y, xs, level=2):
    """Horizontal line through the points xs."""
    wire(level, (min(xs) - 0.045, y), (max(xs) + 0.045, y))


def bus(y, xs, ends=()):
    """Metal2 line at y through vias at xs, drawn on to the ends."""
    for x in xs:
        via(x, y)
    line(y, list(xs) + list(ends))
    return xs


def stripes(units, net, y):
    """Every stripe of the net run straight from its active to y."""
    found = []
    for unit in units:
        for x in unit.pins(net):
            wire(1, (x, unit.top if y > unit.top else unit.y), (x, y))
            found.append(x)
    return found


def jump(x, y, x_to, y_from):
    """From a Metal1 column at x over Metal2 to a hook at x_to."""
    via(x, y)
    wire(2, (x, y), (x_to, y))
    hook(x_to, y_from, y)


# ----------------------------------------------------------------------------
# Input pairs and fold
# ----------------------------------------------------------------------------
# ML's devices lie left of the axis x = 0, and the mirror places REFS's.
# Gates of both pairs face the channel between them, which carries ML alone.
X_FOLD, X_VSS, X_VDDA = -3.63, 5.95, 6.75
Y_D, X_CROSS, X_TRIM = [-0.45, -0.95], [0.55, 1.05], 1.2
with mirrored():
    PAIR_N = row([U("XMN_INP", 1, dummy="TAIL", at="left"), U("XMN_FMN", at=X_FOLD), U("XMN_INP", 2),
                  U("XMN_INP", 2)], right=0.15)
    X_ML = [unit.gate[0] for unit in PAIR_N[2:]]
    Y_P = PAIR_N[0].top + 1.3
    PAIR_P = row([U("XMP_INP", 1, dummy="CSP", gate="s"), U("XMP_INP", 2, gate="s", at=X_ML[0]),
                  U("XMP_INP", 2, gate="s", at=X_ML[1])], right=0.15, y=Y_P)
    Y_ML = (PAIR_N[0].top + Y_P) / 2
    for x in X_ML:
        wire(1, (x, PAIR_N[0].top + 0.31), (x, Y_P - 0.31))
    bus(Y_ML, X_ML, [-8.3])

    # TAIL strap over the NMOS row, CSP strap over the PMOS row
    for units, net in ((PAIR_N, "TAIL"), (PAIR_P, "CSP")):
        bus((units[0].y + units[0].top) / 2, [x for unit in units for x in unit.pins(net)])

    # DP to the line nearer the row, FMN's DN to the farther one
    bus(Y_D[0], stripes(PAIR_N[2:], "DP", Y_D[0]), [-X_CROSS[0], -4.25])
    bus(Y_D[1], stripes(PAIR_N[1:2], "DN", Y_D[1]), [-X_CROSS[1]])

# DP and DN change sides under the axis, DN bridging in Metal3; the clock
# hops over in Metal4. DP's far line runs on past FMP by as much as DN's
# bridge adds.
wire(2, (-X_CROSS[0], Y_D[0]), (-X_CROSS[0], Y_D[1]), (X_CROSS[1], Y_D[1]))
via(X_CROSS[0], Y_D[0], 2, 3)
via(-X_CROSS[1], Y_D[1], 2, 3)
wire(3, (X_CROSS[0], Y_D[0]), (X_CROSS[0], Y_D[1]), (-X_CROSS[1], Y_D[1]))
x = -PAIR_N[1].pin("DN")
wire(2, (x, Y_D[1]), (x + X_TRIM, Y_D[1]))

# ----------------------------------------------------------------------------
# PMOS tail and fold
# ----------------------------------------------------------------------------
# The tail sits over the PMOS pair, its CSP stripe straight over the pair's
# middle one; the fold devices flank it, their gates on the PTG line.
Y_FP = PAIR_P[0].top + 0.35
TAIL_P = row([U("XMP_TAIL")], y=Y_FP + 0.6)
Y_TOP = TAIL_P[0].top
Y_PTG = TAIL_P[0].gate[1] + 0.05
Y_RAIL = Y_PTG + 0.55
wire(1, (0, PAIR_P[0].top), (0, TAIL_P[0].y))
with mirrored():
    PARK = row([U("XMN_PARK", 1, first="d", at=-1.55)], x=PAIR_P[1].pin("CSP") - 0.15, y=Y_TOP, align="top")
    FOLD = row([U("XMN_FRP", first="d", at="left")], right=PARK[0].x - 0.3, y=Y_TOP, align="top") + \
        row([U("XMN_FDP", first="d", gate="s", at=X_FOLD)], right=PARK[0].x - 0.3, y=Y_FP + 0.45)
    bus(Y_FP, stripes(PAIR_P, "FP", Y_FP) + stripes(FOLD[1:], "FP", Y_FP) + [X_FOLD])
    wire(1, (X_FOLD, FOLD[0].y), (X_FOLD, PAIR_N[0].top + 0.31))
    stripes(PARK, "CSP", PAIR_P[0].top)
    stripes(PARK + FOLD, "VSS", Y_RAIL)
    tie("p", -4.4, Y_RAIL - 0.15, -1.4, Y_RAIL + 0.15)
    for unit in PARK + FOLD[:1]:
        hook(*unit.gate, Y_PTG)
line(Y_PTG, [FOLD[0].gate[0], -FOLD[0].gate[0]])
hook(0, Y_PTG - 0.05, Y_PTG, wide=True)
x1, Y_WELL, x2, y2 = box(PAIR_P, 0.31)
rect("NWell", x1, Y_WELL, x2, y2)

# ----------------------------------------------------------------------------
# PTG NAND, clock buffer and DONE inverter over the PMOS tail
# ----------------------------------------------------------------------------
# PMOS row over the tail in its well, NMOS row over that; each inverter's
# gates join beside it and the outputs meet between the rows.
Y_TP = Y_RAIL + 0.8
Y_TN = Y_TP + 2.65
Y_TVDDA = Y_TP - 0.35
Y_K = [Y_TP + 1.81 + 0.42 * index for index in range(4)]
NAND_P = row([U("XMP_G2", at="right")], y=Y_TP) + row([U("XMP_G1", at="right")], x=1.26, y=Y_TP)
CLOCK = [U("XMP_CK2"), U("XMP_CK1", at="left")]
CLOCK[0].at = -1.2 - CLOCK[1].width - 0.55 - CLOCK[0].width - 0.3
row(CLOCK, right=-1.2, y=Y_TP, gap=0.55)
NAND_N = row([U("XMN_G2", 1, gate="s", at="left"), U("XMN_G1"), U("XMN_G2", 1, first="d", gate="s", at="right")],
             y=Y_TN)
CLOCK += row([U("XMN_CK2", gate="s", at=CLOCK[0].gate[0])], right=CLOCK[0].pin("CLK") + 0.15, y=Y_TN) + \
    row([U("XMN_CK1", gate="s", at=CLOCK[1].gate[0])], right=CLOCK[1].pin("SCLKB") + 0.15, y=Y_TN)
X_DN = NAND_P[1].right + 0.55
DONE_INV = row([U("XMP_DN", at=X_DN + 1.11)], x=X_DN, y=Y_TP) + \
    row([U("XMN_DN", gate="s", at=X_DN + 1.11)], x=X_DN, y=Y_TN)
X_TAP = DONE_INV[0].right + 0.65
tie("n", X_TAP, Y_TP, X_TAP + 0.45, Y_TP + 0.8)
wire(1, (X_TAP + 0.225, Y_TP + 0.4), (X_TAP + 0.225, Y_TVDDA))
rect("NWell", -1.04, Y_WELL, 1.04, Y_TP)
rect("NWell", X_TAP - 0.6, Y_TP - 0.31, X_TAP + 0.75, Y_TP + 1.1)
cover("NWell", NAND_P + CLOCK[:2] + DONE_INV[:1])
cover("pSD", NAND_P + CLOCK[:2] + DONE_INV[:1])

# PTG straight down to the tail's gate and up to the NMOS; the second PMOS
# joins in the channel
wire(1, (0, Y_PTG), (0, NAND_N[1].y))
x = NAND_P[1].pin("PTG")
wire(1, (x, NAND_P[1].top), (x, Y_K[0]), (0, Y_K[0]))
bus(NAND_N[1].y + 0.85, NAND_N[1].pins("GS"))

# tail's VDDA into the NAND's, both over a VDDA line with its ties
for x, x_tail in zip(NAND_P[0].pins("VDDA"), TAIL_P[0].pins("VDDA")):
    wire(1, (x_tail, TAIL_P[0].top), (x_tail, Y_TVDDA), (x, Y_TVDDA), (x, Y_TP))
bus(Y_TVDDA, stripes(NAND_P[1:] + CLOCK[:2] + DONE_INV[:1], "VDDA", Y_TVDDA) + NAND_P[0].pins("VDDA") +
    [X_TAP + 0.225], [-X_VDDA, X_VDDA])

# inverters of the buffer and DONE: gates joined, outputs across the channel
for p, n in zip(CLOCK[:2] + DONE_INV[:1], CLOCK[2:] + DONE_INV[1:]):
    wire(1, p.gate, n.gate)
    x = n.stripes[-1][0]
    wire(1, (x, p.top), (x, n.y))
wire(1, CLOCK[2].gate, (CLOCK[2].gate[0], Y_K[2]))
bus(Y_K[2], [CLOCK[1].pin("SCLKB"), CLOCK[0].gate[0]])

# SCLK to the buffer and both NAND inputs; CLK over to the axis
for unit in NAND_N[::2] + NAND_P[1:]:
    hook(*unit.gate, Y_K[1], wide=True)
bus(Y_K[1], [CLOCK[1].gate[0]], [unit.gate[0] for unit in NAND_N[::2] + NAND_P[1:]])
x = CLOCK[0].pin("CLK")
via(x, Y_K[3])
wire(2, (x, Y_K[3]), (0, Y_K[3]))
via(0, Y_K[3], 2, 3)

# ----------------------------------------------------------------------------
# Tail, latch and resets
# ----------------------------------------------------------------------------
# The NMOS tail sits under the pair's middle TAIL stripe; the latch node
# LP runs down one column at X_LP, which the mirror repeats for LN.
X_LP, Y_A = -1.9, -1.4
Y_CROSS = [-4.05, -4.5]
TAIL_N = row([U("XMN_TAIL", gate="s")], y=Y_A, align="top")
wire(1, (0, PAIR_N[0].y), (0, Y_A))
with mirrored():
    LATCH_N = row([U("XMN_LP", gate="s", at=-0.97)], x=X_LP - 0.73, y=Y_A, align="top")
    HOLD = row([U("XMN_HDP", gate="s", at=0)], x=PAIR_N[0].pin("TAIL") - 0.15, y=Y_A, align="top")
    LATCH_P = row([U("XMP_LP", first="d", at=-0.97)], x=X_LP - 0.15, y=Y_CROSS[1] - 0.45, align="top")
    RESET = row([U("XMP_RDP", at="left")], right=X_LP - 0.43, y=LATCH_P[0].y - 0.9, align="top") + \
        row([U("XMP_RLP", first="d", at=-0.9)], x=X_LP - 0.15, y=LATCH_P[0].y - 0.9, align="top")
    Y_CLK = RESET[0].gate[1]

    # DP down the latch's outer stripe to its reset, and to its hold
    x = LATCH_N[0].pin("DP")
    wire(1, (x, LATCH_N[0].y), (x, RESET[0].top))
    for x in stripes(LATCH_N + HOLD, "DP", Y_D[0]):
        via(x, Y_D[0])
    stripes(HOLD, "TAIL", PAIR_N[0].y)

    # LP down its column, LN's gates up to the crossing line
    wire(1, (X_LP, LATCH_N[0].y), (X_LP, RESET[1].top))
    wire(1, LATCH_N[0].gate, LATCH_P[0].gate)
    x, y = LATCH_P[0].pin("VDDA"), LATCH_P[0].y - 0.2
    wire(1, (x, LATCH_P[0].y), (x, y), (RESET[1].pin("VDDA"), y), (RESET[1].pin("VDDA"), RESET[1].top))
for sign, y in zip((1, -1), Y_CROSS):
    bus(y, [sign * LATCH_N[0].gate[0], -sign * X_LP])

# ----------------------------------------------------------------------------
# Output inverters, cut gate, keepers and flag latch
# ----------------------------------------------------------------------------
# The XNOR's rows are centred on the axis with LP's gates left and LN's
# right; the inverters, keepers and the flag latch's drivers hang on the
# latch node columns, and the XNOR's inputs cross the axis in Metal3.
X_OUT, X_DONEB, X_DONE = 0.42, 2.0, 4.95
Y_VDDA, Y_DONEB = RESET[0].y - 0.5, RESET[0].y - 1.05
Y_P = Y_DONEB - 1.3
Y_OUTP, Y_OUTN, Y_XU2, Y_N1 = Y_P - 0.9, Y_P - 1.35, Y_P - 1.8, Y_P - 2.3
Y_VSS1 = Y_N1 - 0.95
Y_N2 = Y_VSS1 - 0.9
Y_VSS2 = Y_N2 - 0.55
Y_N3 = Y_VSS2 - 0.9
Y_MATCH = [-5.1, -5.55]
ISLANDS = row([U("XMP_X3", gate="s", at=X_LP)], right=-0.87, y=Y_P) + \
    row([U("XMP_X2", first="d", gate="s", at=-X_OUT), U("XMP_X1", first="d", gate="s", at=X_OUT)], y=Y_P) + \
    row([U("XMP_X4", gate="s", at=-X_LP)], x=0.87, y=Y_P)
PULL_U1 = row([U("XMN_XD1", at=-X_OUT)], right=-0.4, y=Y_N2, align="top") + \
    row([U("XMN_XU1", first="d", at=X_OUT)], x=-0.15, y=Y_N2, align="top")
with mirrored():
    INV_P = row([U("XMP_OP", first="d", gate="s", at=X_LP)], right=X_LP - 0.2, y=Y_P)
    INV_N = row([U("XMN_OP", first="d", at=X_LP)], right=X_LP - 0.2, y=Y_N1, align="top")
    PULL_U2 = row([U("XMN_XU2", first="d", at=X_LP)], x=ISLANDS[0].pin("XU2") - 0.15, y=Y_N1, align="top")
    KEEP = row([U("XMN_KP2", at="left"), U("XMN_KP1", at=0)], right=-3.28, y=Y_N1, align="top")
    PULL = row([U("XMN_X4", at=X_LP), U("XMN_X3", at=-0.37)], right=0.15, y=Y_N3, align="top")
    FLAG_P = row([U("XFLAG/XMP_QS", first="d", at=-5.39), U("XFLAG/XMP_KQ", first="d", gate="s")],
                 right=-3.85, y=-3.3, align="top", gap=0.55)
    FLAG_N = row([U("XFLAG/XMN_BS", first="d", at=-5.39), U("XFLAG/XMN_KQ", first="d", gate="s")],
                 right=-3.85, y=Y_P + 0.05, align="top", gap=0.55)

    # LP down its column to the flag's set device and the keeper; OUTP down
    # its own to the keeper and the flag's reset device
    wire(1, (X_LP, RESET[1].y), (X_LP, PULL[0].gate[1]))
    jump(X_LP, FLAG_P[0].gate[1], FLAG_P[0].gate[0], FLAG_P[0].gate[1])
    jump(X_LP, Y_VSS1 - 0.45, KEEP[1].pin("LP"), KEEP[1].y)
    X_OUTP = INV_P[0].pin("OUTP")
    wire(1, (X_OUTP, FLAG_N[0].gate[1]), (X_OUTP, INV_N[0].top), (X_OUTP, KEEP[1].gate[1]))
    rect("Metal1", KEEP[1].gate[0] - 0.08, KEEP[1].gate[1] - 0.13, X_OUTP + 0.08, KEEP[1].gate[1] + 0.13)
    jump(X_OUTP, FLAG_N[0].gate[1], FLAG_N[0].gate[0], FLAG_N[0].gate[1])

    # VSS of the first NMOS row; the inverter's hook steps clear of the LP column
    x = INV_N[0].pin("VSS")
    rect("Metal1", x - 0.305, Y_VSS1 - 0.145, x + 0.08, Y_VSS1 + 0.145)
    bus(Y_VSS1, [h - 0.2 if abs(h - x) < 1e-6 else h for h in stripes(INV_N + PULL_U2 + KEEP[:1], "VSS", Y_VSS1)],
        [-X_VSS])
    via(-X_VSS, Y_VSS1, 2, 3)
    x = PULL[0].pin("VSS")
    wire(1, (x, Y_VSS2), (x, PULL[0].y))
    via(-X_VSS, Y_VSS2, 2, 3)

    # stack nodes lengthened to the minimum Metal1 area
    for unit, net in ((KEEP[0], "KP"), (PULL[0], "XD2")):
        x = unit.pin(net)
        wire(1, (x, unit.y), (x, unit.y - 0.2))

# OUTP and OUTN cross the axis, each to a Metal3 column beside it; each
# stack's Metal1 reaches sideways to the minimum area
for sign, y in ((1, Y_OUTP), (-1, Y_OUTN)):
    via(sign * X_OUTP, y)
    via(sign * X_OUT, y, 2, 3)
    wire(2, (sign * X_OUTP, y), (sign * X_OUT, y))
    wire(3, (sign * X_OUT, ISLANDS[1].gate[1]), (sign * X_OUT, PULL[1].gate[1]))
    for y_gate, reach in ((ISLANDS[1].gate[1] - 0.05, 0.75), (PULL_U1[0].gate[1] + 0.05, 0.75),
                          (PULL[1].gate[1] + 0.05, 0.1)):
        via(sign * X_OUT, y_gate, 1, 3)
        rect("Metal1", sign * X_OUT, y_gate - 0.08, sign * reach, y_gate + 0.08)
    wire(1, (sign * X_OUT, PULL[1].gate[1]), (sign * 0.37, PULL[1].gate[1]))

# stack nodes: XU1 straight down the axis, XU2 from both islands
wire(1, (0, ISLANDS[1].y), (0, PULL_U1[1].top))
x = ISLANDS[0].pin("XU2")
with mirrored():
    wire(1, (x, ISLANDS[0].y), (x, Y_XU2))
bus(Y_XU2, [x, -x])
wire(1, (x, Y_XU2), (x, PULL_U2[0].top))
x = -PULL_U2[0].pin("XU2")
wire(1, (x, PULL_U2[0].y), (x, Y_VSS1))
via(x, Y_VSS1)

# VSS of the stack-node pull-downs, on into the pull-down row
hooks = stripes(PULL_U1, "VSS", Y_VSS2)
for xs in ([-X_VSS, min(hooks)], [X_VSS, max(hooks)], [x for x in hooks if x < 0]):
    line(Y_VSS2, xs)
for x in hooks + [-PULL[0].pin("VSS")]:
    via(x, Y_VSS2)

# DONEB: islands over their line, two mirrored Metal3 risers up to the
# NAND and the DONE inverter, the axis in Metal3 down to the pull-down row
Y_DT = NAND_N[1].gate[1] + 0.05
for x in (ISLANDS[1].pin("DONEB"), ISLANDS[3].pin("DONEB")):
    wire(1, (x, ISLANDS[1].top), (x, Y_DONEB))
    via(x, Y_DONEB)
line(Y_DONEB, [-X_DONEB, X_DONEB])
with mirrored():
    via(X_DONEB, Y_DONEB, 2, 3)
    wire(3, (X_DONEB, Y_DONEB), (X_DONEB, Y_DT))
    via(X_DONEB, Y_DT, 3, 4)
wire(4, (-X_DONEB, Y_DT), (X_DONEB, Y_DT))
via(0, Y_DT, 1, 4)
rect("Metal1", -0.3, Y_DT - 0.18, 0.3, Y_DT + 0.08)
x, y = NAND_P[0].gate
wire(4, (x, y), (DONE_INV[0].gate[0], y))
for x_via, low in ((DONE_INV[0].gate[0], 1), (X_DONEB, 3), (x, 1)):
    via(x_via, y, low, 4)
rect("Metal1", x - 0.105, y - 0.13, x + 0.3, y + 0.13)
y = PULL[1].y - 0.35
via(0, Y_DONEB, 2, 3)
wire(3, (0, Y_DONEB), (0, y))
via(0, y, 1, 3)
wire(1, (0, PULL[1].y), (0, y))

# flag latch: MATCH and MATCHB cross under the latch, VDD over the set
# devices, VSS under the reset ones
with mirrored():
    X_MATCH, X_MATCHB = FLAG_P[1].pin("MATCH"), FLAG_P[1].gate[0]
    Y_VDD, Y_FVSS = FLAG_P[0].gate[1] + 0.45, FLAG_N[0].y - 0.6
    wire(1, (X_MATCH, FLAG_P[1].y), (X_MATCH, FLAG_N[1].top))
    x = FLAG_P[0].pin("MATCH")
    wire(1, (x, FLAG_P[0].y), (x, FLAG_P[0].y - 0.3), (X_MATCH, FLAG_P[0].y - 0.3))
    wire(1, FLAG_P[1].gate, (X_MATCHB, Y_FVSS + 0.45))
    x = FLAG_N[0].pin("MATCHB")
    wire(1, (x, FLAG_N[0].y), (x, Y_FVSS + 0.45))
    bus(Y_FVSS + 0.45, [x, X_MATCHB])
    stripes(FLAG_P, "VDD", Y_VDD)
    tie("n", X_MATCH - 0.03, Y_VDD - 0.15, FLAG_P[1].right, Y_VDD + 0.15)
    for x in (FLAG_P[0].pin("VDD"), X_MATCH + 0.5):
        via(x, Y_VDD)
    bus(Y_FVSS, stripes(FLAG_N, "VSS", Y_FVSS), [-X_VSS])
    via(-X_VSS, Y_FVSS, 2, 3)
    x1, y1, x2, _ = box(FLAG_P, 0.31)
    rect("NWell", x1, y1, x2, Y_VDD + 0.45)
line(Y_VDD, [FLAG_P[0].pin("VDD"), -FLAG_P[0].pin("VDD")])
for sign, y in zip((1, -1), Y_MATCH):
    bus(y, [sign * X_MATCH, -sign * X_MATCHB])

# CLK from the buffer down the axis to the resets and the tail
Y_HOP = [Y_D[0] + 0.6, Y_D[1] - 0.5]
wire(3, (0, Y_K[3]), (0, Y_HOP[0]))
wire(4, (0, Y_HOP[0]), (0, Y_HOP[1]))
wire(3, (0, Y_HOP[1]), (0, Y_CLK))
for y in Y_HOP:
    via(0, y, 3, 4)
via(0, Y_CLK, 1, 3)
wire(1, TAIL_N[0].gate, (0, Y_CLK))
with mirrored():
    for unit in RESET:
        hook(*unit.gate, Y_CLK)
line(Y_CLK, [RESET[0].gate[0], -RESET[0].gate[0]])

# DONE from the inverter out to the holds and keepers in Metal3
via(DONE_INV[0].pin("DONE"), Y_K[0])
line(Y_K[0], [-X_DONE, X_DONE])
with mirrored():
    x, y = HOLD[0].gate[0], HOLD[0].gate[1] - 0.05
    via(-X_DONE, Y_K[0], 2, 3)
    wire(3, (-X_DONE, Y_K[0]), (-X_DONE, KEEP[0].gate[1]))
    via(-X_DONE, y, 2, 3)
    via(x, y)
    rect("Metal1", x - 0.105, y - 0.08, x + 0.25, y + 0.13)
    wire(2, (-X_DONE, y), (x, y), width=0.26)
    via(-X_DONE, KEEP[0].gate[1], 1, 3, tall=True)
    wire(1, (-X_DONE, KEEP[0].gate[1]), KEEP[0].gate)

# ----------------------------------------------------------------------------
# Sampling switches and their drivers, outside the supply trunks
# ----------------------------------------------------------------------------
# The precharge switch and its last two stages are mirrored into the
# reference switch and its two stages; the first precharge stage has no
# partner.
X_COLUMN = -8.3
Y_TVSS = TAIL_N[0].gate[1] - 0.35


def inverter(block, stage, y, y_vss):
    """PMOS over NMOS, gates joined on the left, output on the right; each
    supply stripe leaves on Metal2 for its trunk, the PMOS over its tie."""
    p = row([U(f"{block}/XMP_{stage}", gate="s", at=X_COLUMN - 0.75)], x=X_COLUMN - 0.45, y=y, align="top")[0]
    n = row([U(f"{block}/XMN_{stage}", at=X_COLUMN - 0.75)], x=X_COLUMN - 0.45, y=p.y - 1.14, align="top")[0]
    wire(1, p.gate, n.gate)
    x_p, x_n = p.stripes[-1][0], n.stripes[-1][0]
    wire(1, (x_p, p.y), (x_p, p.y - 0.57), (x_n, p.y - 0.57), (x_n, n.top))
    tie("n", p.x, p.top + 0.45, p.x + 0.45, p.top + 0.75)
    stripes([p], "VDDA", p.top + 0.6)
    for unit, net, x_trunk, y in ((p, "VDDA", X_VDDA, p.top + 0.6), (n, "VSS", X_VSS, y_vss)):
        via(unit.pin(net), y)
        via(-x_trunk, y, 2, 3)
        wire(2, (unit.pin(net), y), (-x_trunk, y))
    cover("NWell", [p], (0, 0.7))
    cover("pSD", [p])
    return [p, n]


with mirrored():
    SW = row([U("XPRE_ML/XMN_SW", gate="s", at="right")], x=X_COLUMN - 0.66, y=Y_ML - 0.35, align="top")
    SW += row([U("XPRE_ML/XMP_SW", 2, gate="s", at=X_COLUMN - 0.96)], x=X_COLUMN - 0.66, y=Y_ML + 0.6)
    SW += row([U("XPRE_ML/XMP_SW", 2, at=X_COLUMN - 0.96)], x=X_COLUMN - 0.66, y=SW[1].top + 0.6)
    Y_VPRE = SW[2].gate[1] + 0.55
    for x in SW[0].pins("ML") + SW[0].pins("VPRE"):
        wire(1, (x, SW[0].top), (x, SW[2].y))
    via(X_COLUMN, Y_ML)
    wire(1, SW[1].gate, SW[2].gate)
    tie("n", X_COLUMN - 0.6, Y_VPRE - 0.15, X_COLUMN + 0.6, Y_VPRE + 0.15)
    stripes(SW[2:], "VPRE", Y_VPRE)
    cover("NWell", SW[1:], (0, 1.0))
    cover("pSD", SW[1:])
    DRIVE = inverter("XPRE_ML", "DRV2", SW[0].gate[1] - 1.5, Y_TVSS) + \
        inverter("XPRE_ML", "DRV3", SW[0].gate[1] - 6.0, SW[0].gate[1] - 8.79)

    # PREN up the right side to the NMOS switch and over to the next stage's
    # gate; PREB up a Metal3 column to both PMOS units of the switch
    p, n = DRIVE[:2]
    x = p.stripes[-1][0]
    wire(1, (x, p.top), (x, SW[0].gate[1] - 0.4), (SW[0].gate[0], SW[0].gate[1] - 0.4), SW[0].gate)
    x, y = n.stripes[-1][0], n.y - 0.45
    wire(1, (x, n.y), (x, y), (DRIVE[2].gate[0], y), DRIVE[3].gate)
    x, y, y_top = DRIVE[3].stripes[-1][0], DRIVE[2].y - 0.57, SW[2].gate[1] + 0.3
    via(x, y, 1, 3)
    wire(3, (x, y), (x, y_top))
    via(x, y_top, 2, 3)
    via(SW[2].gate[0], y_top)
    wire(2, (x, y_top), (SW[2].gate[0], y_top))
    wire(1, SW[2].gate, (SW[2].gate[0], y_top))

# the first precharge stage, below the others, into the second's gate;
# SLEN gets the same run on the other side, so that SLN and PREN see alike
DRIVE += inverter("XPRE_ML", "DRV1", Y_VSS1 + 2.58, Y_VSS1)
X_PRE1 = X_COLUMN - 1.15
x, y = DRIVE[5].stripes[-1][0], DRIVE[4].y - 0.57
via(x, y)
wire(2, (x, y), (X_PRE1, y))
via(X_PRE1, y)
with mirrored():
    wire(1, (X_PRE1, y), (X_PRE1, (DRIVE[0].gate[1] + DRIVE[1].gate[1]) / 2), (DRIVE[0].gate[0],
         (DRIVE[0].gate[1] + DRIVE[1].gate[1]) / 2))

# ----------------------------------------------------------------------------
# Wells, implants, ties and supply trunks
# ----------------------------------------------------------------------------
# VSS and VDDA run up both sides in Metal3; every line or rail of a supply
# ends on its trunk.
with mirrored():
    wire(3, (X_VSS, Y_VSS2), (X_VSS, NAND_N[0].top + 0.8))
    wire(3, (X_VDDA, DRIVE[4].top + 0.6), (X_VDDA, Y_TVDDA))

# latch, resets, inverters and XNOR pull-up in one well
with mirrored():
    tie("n", -3.2, Y_VDDA - 0.15, -2.75, Y_VDDA + 0.15)
    tie("p", -X_VSS + 0.3, Y_VSS2 - 0.15, -5.0, Y_VSS2 + 0.15)
    via(-X_VSS + 0.6, Y_VSS2)
    x = INV_P[0].pin("VDDA")
    for x_from, y_from in ((RESET[0].pin("VDDA"), RESET[0].y), (x, INV_P[0].top)):
        wire(1, (x_from, y_from), (x_from, Y_VDDA))
    via(RESET[0].pin("VDDA"), Y_VDDA)
    rect("Metal1", x - 0.305, Y_VDDA - 0.145, x + 0.08, Y_VDDA + 0.145)
    via(x - 0.2, Y_VDDA)
    stripes(RESET[1:], "VDDA", Y_VDDA)
    cover("pSD", INV_P)
    cover("pSD", FLAG_P)
    via(X_VDDA, Y_VDDA, 2, 3)

# the left reset and island share one via; the right reset's steps clear of DONEB
x, x_island = RESET[1].pin("VDDA"), ISLANDS[0].pin("VDDA")
stripes(ISLANDS, "VDDA", Y_VDDA)
rect("Metal1", x_island - 0.08, Y_VDDA - 0.145, x + 0.105, Y_VDDA + 0.145)
rect("Metal1", 0.895, Y_VDDA - 0.145, -x + 0.08, Y_VDDA + 0.145)
bus(Y_VDDA, [x, ISLANDS[2].pin("VDDA"), 1.0], [-X_VDDA, X_VDDA])
cover("NWell", RESET + INV_P + ISLANDS, (0, 0.31), both=True)
cover("NWell", LATCH_P, both=True)
cover("pSD", LATCH_P + RESET[1:], both=True)
cover("pSD", ISLANDS + INV_P, both=True)

# top rails: VSS ties beside the PMOS tail and over the NMOS row, VDDA
# under the PMOS row; tail VSS under the tail, over the latch
Y_TOPVSS = NAND_N[0].top + 0.8
with mirrored():
    wire(1, (-4.4, Y_RAIL), (-X_VSS, Y_RAIL), (-X_VSS, Y_RAIL - 0.4), width=0.21)
    via(-X_VSS, Y_RAIL - 0.4, 1, 3)
    via(-X_VDDA, Y_TVDDA, 2, 3)
    via(X_VSS, Y_TOPVSS, 1, 3)
    via(X_VSS, Y_TVSS, 2, 3)
stripes(NAND_N + CLOCK[2:] + DONE_INV[1:], "VSS", Y_TOPVSS)
tie("p", -X_VSS, Y_TOPVSS - 0.15, X_VSS, Y_TOPVSS + 0.15)
bus(Y_TVSS, stripes(TAIL_N, "VSS", Y_TVSS), [-X_VSS, X_VSS])

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# REFS's MIM lies right of the axis and a bare Metal5 plate on VSS mirrors
# its bottom plate, so the devices under both see the same shield. Its top
# plate leaves on TopMetal1 for an island over the REFS line, and ML gets
# the same lead and island. REF's lead from the decoupling MIM is mirrored
# on VPRE as far as the TopMetal1 spacing allows.
def mim(path, x, y):
    width, length = DEVICES[path]["w"], DEVICES[path]["l"]
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{width:.2f}u", "l": f"{length:.2f}u"})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(grid(x), grid(y)))))
    return width


def island(x, y, x_lead, low):
    """Via stack from Metal<low> up to a TopMetal1 pad reaching x_lead."""
    via(x, y, low, 5)
    square("Metal5", x, y, 0.62)
    square("TopVia1", x, y, 0.42)
    rect("TopMetal1", min(x - 0.85, x_lead), y - 0.85, max(x + 0.85, x_lead), y + 0.85)


X_ISLAND, X_REF = 7.35, 7.55
side = mim("XC_REFS", 0.975, Y_ML - 2.0)
rect("TopMetal1", -0.975 - side + 0.135, Y_ML - 2.0 + 0.135, -side + 0.81, Y_ML - 2.0 + side - 0.135)
y_dec = Y_ML - 2.0 - 0.6 - 0.45 - 0.6 - DEVICES["XPRE_REF/XC_DEC"]["l"]
y_ref = y_dec + DEVICES["XPRE_REF/XC_DEC"]["l"] - 0.9
with mirrored():
    rect("Metal5", 0.375, Y_ML - 2.6, 0.375 + side + 1.2, Y_ML - 2.0 + side + 0.6)
    island(X_ISLAND, Y_ML, 0.975 + side - 0.2, 2)
    island(X_REF, y_ref, X_REF, 3)
    wire(3, (X_REF, y_ref), (X_REF, SW[0].y + 0.2))
    via(X_REF, SW[0].y + 0.2, 2, 3)
    via(-SW[0].pin("VPRE", 1), SW[0].y + 0.2)
    wire(2, (X_REF, SW[0].y + 0.2), (-SW[0].pin("VPRE", 1), SW[0].y + 0.2), width=0.3)
side = mim("XPRE_REF/XC_DEC", -5.0, y_dec)
rect("TopMetal1", 4.5, y_ref - 0.85, X_REF, y_ref + 0.85)

# the plates join clear of the DN bridge, and reach VSS on the trunks
with mirrored():
    rect("Metal5", 1.5, y_dec + side + 0.5, X_VSS + 0.31, Y_ML - 2.5)
    via(X_VSS, Y_TVSS, 3, 5)
    rect("Metal5", 5.0, Y_TVSS - 0.31, X_VSS + 0.31, Y_TVSS + 0.31)

# ----------------------------------------------------------------------------
# Labels and wells
# ----------------------------------------------------------------------------
# Ports, and the inner nets that the testbenches probe
LABELS = {
    "PRE": (1, DRIVE[4].gate[0], DRIVE[4].gate[1] - 0.26), "SLEN": (1, -DRIVE[0].gate[0], DRIVE[0].gate[1] - 0.26),
    "SCLK": (2, -1.8, Y_K[1]), "VPRE": (1, X_COLUMN, Y_VPRE), "REF": (1, -X_COLUMN, Y_VPRE),
    "ML": (2, -5.0, Y_ML), "MATCH": (2, 0, Y_MATCH[0]), "MATCHB": (2, 0, Y_MATCH[1]), "VDD": (2, 0, Y_VDD),
    "VDDA": (2, 0, Y_VDDA), "VSS": (2, 0, Y_TVSS), "CLK": (2, 0, Y_CLK), "REFS": (2, 5.0, Y_ML),
    "OUTP": (2, -1.0, Y_OUTP), "OUTN": (2, 1.0, Y_OUTN), "LP": (2, 0, Y_CROSS[1]), "LN": (2, 0, Y_CROSS[0]),
    "PTG": (2, 0, Y_PTG),
}
for net, (level, x, y) in LABELS.items():
    top.shapes(layout.layer(LAYERS[METAL[level]][0], 25)).insert(db.DText(net, db.DTrans(db.DVector(grid(x), grid(y)))))
layout.write(OUTPUT)

# Each n-well takes the body net of the PMOS devices inside it; the mirror
# of a device on VPRE sits on REF.
PARTNER = {"VPRE": "REF"}
bodies = [(db.DBox(sign * unit.x, unit.y, sign * unit.right, unit.top), PARTNER.get(unit.body, unit.body)
           if sign < 0 else unit.body) for unit in PLACED if unit.kind == "pmos" for sign in unit.sides]
with open(os.path.join(os.path.dirname(OUTPUT), "mlsa_wells.txt"), "w") as report:
    report.write("# net area_um2 edge_um\n")
    for well in db.Region(top.begin_shapes_rec(layer["NWell"])).merged().each():
        well = well.to_dtype(layout.dbu)
        nets = {net for device, net in bodies if well.inside(device.center())}
        assert len(nets) == 1, f"n-well at {well.bbox()} holds the bodies {sorted(nets)}"
        report.write(f"{nets.pop()} {well.area():.3f} {well.perimeter():.3f}\n")
