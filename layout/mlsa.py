# ============================================================================
# mlsa.py  Compact layout of the mlsa sense core
# ============================================================================
import os
import re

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


def size(words, key, default):
    for word in words:
        if word.lower().startswith(key + "="):
            return float(word.split("=")[1].rstrip("u"))
    return default


def flatten():
    subckts = read_subckts(os.path.join(ROOT, "ip", "mlsa.sp"), {})
    devices = {}
    for words in subckts["mlsa"][1]:
        nets = [word for word in words[1:] if "=" not in word]
        if nets[-1] not in subckts:
            devices[words[0]] = (nets[-1], nets[:-1], words)
            continue
        ports, body = subckts[nets[-1]]
        mapping = dict(zip(ports, nets[:-1]))
        for inner in body:
            local = [word for word in inner[1:] if "=" not in word]
            devices[f"{words[0]}/{inner[0]}"] = (local[-1], [mapping.get(net, net) for net in local[:-1]], inner)
    found = {}
    for path, (model, nets, words) in devices.items():
        found[path] = dict(model=model, nets=nets, w=size(words, "w", 0), l=size(words, "l", 0),
                           ng=int(size(words, "ng", 1)))
    return found


DEVICES = flatten()

# ----------------------------------------------------------------------------
# Layers and drawing
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT_PURPOSE = 25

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


WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20}


def path(name, *points, width=None):
    """Manhattan path through the points, each leg a rectangle."""
    half = (width or WIDTH[name]) / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


PADS = {None: (0.29, 0.21), "tall": (0.29, 0.32), "wide": (0.45, 0.21)}


def via1(x, y, pad=None):
    """Via1 with a Metal1 pad; tall and wide pads meet the minimum area alone."""
    width, height = PADS[pad]
    square("Via1", x, y, 0.19)
    rect("Metal1", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    rect("Metal2", x - 0.145, y - 0.10, x + 0.145, y + 0.10)


def via3(x, y):
    square("Via3", x, y, 0.19)
    rect("Metal3", x - 0.10, y - 0.145, x + 0.10, y + 0.145)
    rect("Metal4", x - 0.145, y - 0.10, x + 0.145, y + 0.10)


def via4(x, y):
    square("Via4", x, y, 0.19)
    rect("Metal4", x - 0.145, y - 0.10, x + 0.145, y + 0.10)
    rect("Metal5", x - 0.10, y - 0.145, x + 0.10, y + 0.145)


def via2(x, y, area=False):
    """Via2 with pads along a Metal2 row and a Metal3 column."""
    square("Via2", x, y, 0.19)
    half = (0.25, 0.145) if area else (0.145, 0.10)
    rect("Metal2", x - half[0], y - half[1], x + half[0], y + half[1])
    rect("Metal3", x - 0.10, y - 0.145, x + 0.10, y + 0.145)


# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------
# A unit is one PCell: a whole device, part of a split device or a dummy.
# Its stripes alternate source and drain from the left, or drain and source.
VARIANTS = {}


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
        device = DEVICES[path]
        drain, gate_net, source, body = device["nets"]
        if dummy:
            drain = gate_net = source = dummy
        self.path, self.dummy, self.side, self.at = path, dummy, gate, at
        self.kind = "pmos" if "pmos" in device["model"] else "nmos"
        self.fingers = fingers or device["ng"]
        finger = grid(device["w"] / device["ng"])
        self.cell, activ, stripes, self.poly = variant(self.kind, finger * self.fingers, device["l"], self.fingers)
        order = [source, drain] if first == "s" else [drain, source]
        self.nets = [order[index % 2] for index in range(self.fingers + 1)]
        self.offsets = stripes
        self.gate_net, self.body = gate_net, body
        self.width, self.height = activ.width(), activ.height()

    def place(self, x, y):
        self.x, self.y = grid(x), grid(y)
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(self.x, self.y)))
        self.stripes = [(self.x + offset, net) for offset, net in zip(self.offsets, self.nets)]
        self.top, self.right = self.y + self.height, self.x + self.width
        if self.side:
            self.contact()

    def contact(self):
        """Poly bar over the finger ends and one contact on it."""
        sign = 1 if self.side == "n" else -1
        edge = self.top if sign > 0 else self.y
        fingers = [(self.x + left, self.x + right) for left, right in self.poly]
        if self.at == "mid":
            x = (fingers[0][0] + fingers[-1][1]) / 2
        elif self.at == "left":
            x = self.x - 0.2
        elif self.at == "right":
            x = self.right + 0.2
        else:
            x = sum(fingers[self.at]) / 2
        self.gate = (grid(x), grid(edge + sign * 0.31))
        rect("GatPoly", min(fingers[0][0], x - 0.15), edge + sign * 0.08, max(fingers[-1][1], x + 0.15), edge + sign * 0.48)
        square("Cont", *self.gate, 0.16)
        rect("Metal1", x - 0.08, self.gate[1] - 0.13, x + 0.08, self.gate[1] + 0.13)

        # dummy gate strapped to its nearest stripe
        if self.dummy:
            stripe = min((abs(sx - x), sx) for sx, _ in self.stripes)[1]
            path("Metal1", (stripe, edge), (stripe, self.gate[1]))
            rect("Metal1", min(stripe, x) - 0.08, self.gate[1] - 0.13, max(stripe, x) + 0.08, self.gate[1] + 0.13)

    def pins(self, net):
        return [x for x, other in self.stripes if other == net]

    def edge(self, toward):
        return self.top if toward > self.y else self.y


def row(units, x=None, y=0.0, align="bottom", gap=0.25, right=None):
    """Units left to right from x, or centred on the axis when x is None,
    sharing diffusion where the facing stripes carry one net."""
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


def box(units, margin=0.0):
    return (min(u.x for u in units) - margin, min(u.y for u in units) - margin,
            max(u.right for u in units) + margin, max(u.top for u in units) + margin)


def well(units, grow=(0, 0, 0, 0), implant=False):
    """One n-well over the units, grown on the left, bottom, right and top."""
    x1, y1, x2, y2 = box(units, 0.31)
    rect("NWell", x1 - grow[0], y1 - grow[1], x2 + grow[2], y2 + grow[3])
    if implant:
        rect("pSD", x1 + 0.13, y1, x2 - 0.13, y2)


def tie(kind, x1, y1, x2, y2):
    """Tap of contacts along its long side; kind p ties the substrate."""
    rect("Activ", x1, y1, x2, y2)
    if kind == "p":
        rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    along = x2 - x1 > y2 - y1
    length = (x2 - x1) if along else (y2 - y1)
    count = max(1, int((length - 0.14) / 0.36))
    start = (length - (count - 1) * 0.36) / 2
    for index in range(count):
        offset = start + index * 0.36
        x, y = (x1 + offset, (y1 + y2) / 2) if along else ((x1 + x2) / 2, y1 + offset)
        square("Cont", x, y, 0.16)
    first, last = min(start - 0.13, 0.0), max(start + (count - 1) * 0.36 + 0.13, length)
    if along:
        rect("Metal1", x1 + first, (y1 + y2) / 2 - 0.08, x1 + last, (y1 + y2) / 2 + 0.08)
    else:
        rect("Metal1", (x1 + x2) / 2 - 0.08, y1 + first, (x1 + x2) / 2 + 0.08, y1 + last)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The input pairs sit on the axis x = 0, with ML's side on the left.
A = "XAMP/"
X_INPUT = 4.4


def U(path, *args, **options):
    return Unit(path if path in DEVICES else A + path, *args, **options)


# NMOS input pair with the tail in its middle, and the fold mirrors over it
# stripe on stripe, so that DP, DN and TAIL run straight between them
PAIR_N = row([U("XMN_INP", 1, gate="n", at="left", dummy="TAIL"),
              U("XMN_INP", 2, gate="s", at=0), U("XMN_INN", 2, gate="s", at=1),
              U("XMN_TAIL", 2, first="d", gate="s"),
              U("XMN_INN", 2, gate="s", at=0), U("XMN_INP", 2, gate="s", at=1),
              U("XMN_INP", 1, gate="n", at="right", dummy="TAIL")], y=0.0)
STRIPE = {net: sorted(x for unit in PAIR_N for x in unit.pins(net)) for net in ("DP", "DN", "TAIL", "VSS")}
FOLD = row([U("XMN_FMP", 1, first="d", gate="n", at=0), U("XMN_FMN", 1, gate="n", at=0)],
           x=STRIPE["DP"][0] - 0.15, y=PAIR_N[0].top + 0.7) + \
       row([U("XMN_FMN", 1, first="d", gate="n", at=0), U("XMN_FMP", 1, gate="n", at=0)],
           x=STRIPE["DN"][-1] - 0.15, y=PAIR_N[0].top + 0.7)

# fold diodes on the axis, fold resets outside the mirrors
DIODES = row([U("XMN_FDP", first="d", gate="n", at=0), U("XMN_FDN", gate="n", at=0)], y=FOLD[0].top + 0.6)
FOLD_GATE = {unit.gate_net: unit.gate[0] for unit in FOLD if unit.gate[0] > 0}
RESETS_F = row([U("XMN_FRP", gate="s", at=0)], x=-FOLD_GATE["FN"] - 0.34 - 0.81 + 0.15, y=DIODES[0].y) + \
           row([U("XMN_FRN", first="d", gate="s", at=0)], x=FOLD_GATE["FN"] + 0.34 - 0.15, y=DIODES[0].y)
PARK = row([U("XMN_PARK", 1, gate="s", at=0)], right=RESETS_F[0].x - 0.25, y=DIODES[0].y) + \
       row([U("XMN_PARK", 1, first="d", gate="s", at=0)], x=RESETS_F[1].right + 0.25, y=DIODES[0].y)

# PMOS input pair
PAIR_P = row([U("XMP_INN", 1, gate="n", at="left", dummy="CSP"),
              U("XMP_INN", 2, first="s", gate="n"), U("XMP_INP", 2, gate="n"),
              U("XMP_INP", 2, gate="n"), U("XMP_INN", 2, gate="n"),
              U("XMP_INN", 1, gate="n", at="right", dummy="CSP")], y=DIODES[0].top + 1.4)

# PMOS tail between the halves of the PTG NAND, tops in line
TOP = PAIR_P[0].top + 3.7
TAIL_P = row([U("XMP_TAIL", gate="n")], y=TOP, align="top")
NAND = []
for sign in (-1, 1):
    first = "d" if sign < 0 else "s"
    other = "s" if sign < 0 else "d"
    units = [[U("XMP_G2", 1, first=first, gate="s", at=0)], [U("XMP_G1", 1, first=first, gate="s", at=0)],
             [U("XMN_G1", 1, first=other, gate="s", at=0), U("XMN_G2", 1, first=other, gate="s", at=0)]]
    edge = TAIL_P[0].right if sign > 0 else TAIL_P[0].x
    for group, gap in zip(units, (0.25, 0.25, 1.4)):
        group = group if sign > 0 else group[::-1]
        placed = row(group, x=edge + gap, y=TOP, align="top") if sign > 0 else \
            row(group, right=edge - gap, y=TOP, align="top")
        NAND += placed
        edge = placed[-1].right if sign > 0 else placed[0].x



# latch: NMOS under the pair, PMOS and the resets under it, LP and LN in line
LATCH_N = row([U("XMN_LP", first="s", gate="s", at="left"), U("XMN_LN", first="s", gate="s", at="right")],
              y=-3.18, align="top", gap=0.9)
LATCH_P = row([U("XMP_LP", gate="n", at="right"), U("XMP_LN", first="d", gate="n", at="left")],
              y=LATCH_N[0].y - 0.31 - 0.74 - 0.31, align="top", gap=2 * (LATCH_N[0].pins("LP")[0] * -1 - 0.15))
RESET_P = row([U("XMP_RDP", first="d", gate="s", at="left"), U("XMP_RLP", gate="s", at="right"),
               U("XMP_RLN", first="d", gate="s", at="left"), U("XMP_RDN", gate="s", at="right")],
              y=LATCH_P[0].y - 0.6, align="top", gap=2 * (LATCH_N[0].pins("LP")[0] * -1 - 0.15))



# drain holds under the pair's dummies, on the TAIL stripes they carry down
X_DUMMY = max(STRIPE["TAIL"])
HOLD = row([U("XMN_HDP", gate="s", at="left")], x=-X_DUMMY - 0.15, y=LATCH_N[0].top, align="top") + \
       row([U("XMN_HDN", first="d", gate="s", at="right")], right=X_DUMMY + 0.15, y=LATCH_N[0].top, align="top")

# output inverters and XNOR stacks beside the PMOS latch, in its well
Y_CUT = RESET_P[0].y
CUT_P = row([U("XMP_OP", gate="s", at="left")], right=-5.8, y=Y_CUT) + \
        row([U("XMP_X1", gate="s", at="left"), U("XMP_X2", gate="s", at="right")], right=-3.5, y=Y_CUT) + \
        row([U("XMP_X4", first="d", gate="s", at="left"), U("XMP_X3", first="d", gate="s", at="right")], x=3.5,
            y=Y_CUT) + \
        row([U("XMP_ON", first="d", gate="s", at="right")], x=5.8, y=Y_CUT) + \
        row([U("XMP_DN", gate="s", at="right")], x=7.3, y=Y_CUT)

# the XNOR stack nodes' pull-downs over their stacks, outside the well
X_XU = [CUT_P[1].pins("XU1")[0], CUT_P[3].pins("XU2")[0]]
Y_XU = CUT_P[1].top + 0.62
STACK_PULL = row([U("XMN_XU1", first="d", gate="n", at="left")], x=X_XU[0] - 0.15, y=Y_XU) + \
             row([U("XMN_XU2", gate="n", at="right")], right=X_XU[1] + 0.15, y=Y_XU)

# NMOS of the cut gate, keepers and inverters under their gate lines
Y_K = [RESET_P[0].gate[1] - 1.0 - 0.64 * index for index in range(6)]
K_LINE = dict(zip(("LP", "LN", "OUTP", "OUTN", "DONEB", "DONE"), Y_K))
Y_CN = Y_K[-1] - 0.75
XNOR_N = row([U("XMN_X1", first="d", gate="n", at="left"), U("XMN_X2", first="d", gate="n", at=0),
              U("XMN_X4", gate="n", at=0), U("XMN_X3", gate="n", at="right")], y=Y_CN, align="top")
X_OUTP = CUT_P[1].gate[0]
X_OUTN, X_DONE_P = CUT_P[-2].pins("OUTN")[0], CUT_P[-1].pins("DONE")[0]
CUT_N = row([U("XMN_OP", first="d", gate="n", at="right")], x=X_OUTP - 0.15, y=Y_CN, align="top") + \
        row([U("XMN_KP2", gate="n", at=0), U("XMN_KP1", gate="n", at="right")], right=XNOR_N[0].x - 0.9,
            y=Y_CN, align="top") + XNOR_N + \
        row([U("XMN_KN1", first="d", gate="n", at="left"), U("XMN_KN2", first="d", gate="n", at=0)],
            x=XNOR_N[-1].right + 0.9, y=Y_CN, align="top") + \
        row([U("XMN_XD2", gate="n", at=0), U("XMN_XD1", gate="n", at=0)], x=XNOR_N[-1].right + 2.55, y=Y_CN,
            align="top") + \
        row([U("XMN_ON", gate="n", at="right")], right=X_OUTN + 0.25, y=Y_CN, align="top") + \
        row([U("XMN_DN", gate="n", at="left")], right=X_DONE_P + 0.15, y=Y_CN, align="top")

# flag latch: each driver's gate right under the stripe that feeds it
Y_K2 = [CUT_N[0].y - 0.5]
K2_LINE = {"VSS": Y_K2[0]}
FEED = {net: x for unit in CUT_N for x, net in unit.stripes if net in ("LP", "LN", "OUTP", "OUTN")}
Y_FLAG = Y_K2[0] - 0.75


def fed(path, first):
    unit = U("XFLAG/" + path, gate="n", at=0, first=first)
    return row([unit], x=FEED[unit.gate_net] - (unit.poly[0][0] + unit.poly[0][1]) / 2, y=Y_FLAG, align="top")


DRIVERS = fed("XMN_BS", "s") + fed("XMP_QS", "d") + fed("XMP_BR", "s") + fed("XMN_QR", "d")
KEEP_P = row([U("XFLAG/XMP_KQ", first="d", gate="s", at=0), U("XFLAG/XMP_KB", gate="s", at=0)], y=Y_FLAG, align="top")
KEEP_N = row([U("XFLAG/XMN_KQ", first="d", gate="s", at=0), U("XFLAG/XMN_KB", gate="s", at=0)],
             right=DRIVERS[0].x - 0.4, y=Y_FLAG, align="top")
FLAG = DRIVERS + KEEP_P + KEEP_N


# clock buffer beside the tail: PMOS over NMOS, CLK on the line from the tail
X_SIDE = 4.8
Y_CLOCK = [-1.80, -2.34, -2.88]
CLOCK_LINE = dict(zip(("SCLK", "SCLKB", "CLK"), Y_CLOCK))
CLOCK_P = row([U("XMP_CK1", first="d", gate="s"), U("XMP_CK2", first="d", gate="s")], x=X_SIDE,
              y=Y_CLOCK[0] + 0.75, gap=0.5)
CLOCK_N = [row([U(path, first="d", gate="n", at="right")], x=p.stripes[0][0] - 0.15, y=Y_CLOCK[-1] - 0.75,
              align="top")[0] for path, p in (("XMN_CK1", CLOCK_P[0]), ("XMN_CK2", CLOCK_P[1]))]


def drivers(block, paths, x, y, sign):
    """Inverter chain, first stage nearest the axis: PMOS row under its
    gate lines, NMOS row over them, each gate and output straight across."""
    lines = {}
    for path in paths:
        drain, gate = DEVICES[f"{block}/XMP_{path}"]["nets"][:2]
        lines.setdefault(gate, None)
        lines.setdefault(drain, None)
    for index, net in enumerate(lines):
        lines[net] = y + 0.75 + 0.44 * index
    p_units, n_units = [], []
    for index, path in enumerate(paths):
        side, first = ("left", "s") if sign > 0 else ("right", "d")
        left = x + index * 1.5 if sign > 0 else x - index * 1.5 - 0.81
        p_units += row([U(f"{block}/XMP_{path}", gate="n", at=side, first=first)], x=left, y=y, align="top")
        n_units += row([U(f"{block}/XMN_{path}", gate="s", at=side, first=first)], x=left,
                       y=max(lines.values()) + 0.75)
    return p_units, n_units, lines


Y_DRIVE = max(u.top for u in CLOCK_P) + 1.9
REF_P, REF_N, REF_LINE = drivers("XPRE_REF", ["DRV1", "DRV2"], X_SIDE + 0.6, Y_DRIVE, 1)
PRE_P, PRE_N, PRE_LINE = drivers("XPRE_ML", ["DRV1", "DRV2", "DRV3"], -X_SIDE - 0.9, Y_DRIVE, -1)

# sampling switches over their drivers, each PMOS in its own n-well
Y_SWITCH = max(u.top for u in REF_N + PRE_N) + 1.15
SWITCH = {}
for sign, block, out in ((-1, "XPRE_ML", "ML"), (1, "XPRE_REF", "REFS")):
    edge = sign * (X_INPUT + 1.9)
    n = U(f"{block}/XMN_SW", first="d", gate="s")
    p = U(f"{block}/XMP_SW", first="d", gate="s", at="right" if sign > 0 else "left")
    SWITCH[out] = (row([n], x=edge, y=Y_SWITCH) if sign > 0 else row([n], right=edge, y=Y_SWITCH)) + \
                  (row([p], x=edge, y=Y_SWITCH + 1.9) if sign > 0 else row([p], right=edge, y=Y_SWITCH + 1.9))

# ----------------------------------------------------------------------------
# Wiring helpers
# ----------------------------------------------------------------------------
LABELS = {}


def m1(*points):
    path("Metal1", *points)


def m2(*points):
    path("Metal2", *points)


def v1(x, y, shift=0.0):
    """Via1 on a Metal1 line at x, moved along y's row by shift."""
    via1(x + shift, y)
    return x + shift


def rise(units, net, y):
    """Stripes of the net run straight from the active to y."""
    found = []
    for unit in units:
        for x in unit.pins(net):
            if y > unit.top or y < unit.y:
                m1((x, unit.top if y > unit.top else unit.y), (x, y))
            found.append(x)
    return found


def gates(units, net):
    return [unit.gate for unit in units if unit.gate_net == net and not unit.dummy]


def bus(y, xs, net=None, reach=(), pad=None):
    """Metal2 line at y over vias at the xs, stretched to reach."""
    for x in xs:
        via1(x, y, pad)
    ends = list(xs) + list(reach)
    m2((min(ends) - 0.045, y), (max(ends) + 0.045, y))
    if net:
        LABELS.setdefault(net, ("Metal2", (min(ends) + max(ends)) / 2, y))


# ----------------------------------------------------------------------------
# Input pairs, fold and PMOS tail
# ----------------------------------------------------------------------------
Y_ML, Y_REFS, Y_DN, Y_DP, Y_CLK = -0.36, -0.90, -1.80, -2.34, -2.88

# ML on the outer NMOS units, REFS on the inner ones
for x, y in gates(PAIR_N, "ML"):
    via1(x + (0.1 if x > 0 else -0.1), Y_ML, pad="tall")
    m1((x, y), (x, Y_REFS))
bus(Y_ML, [], "ML", [-X_INPUT] + [x + (0.1 if x > 0 else -0.1) for x, _ in gates(PAIR_N, "ML")])
refs = []
for x, y in gates(PAIR_N, "REFS"):
    m1((x, y), (x, Y_REFS))
    refs.append(x - (0.1 if x > 0 else -0.1))
bus(Y_REFS, refs, "REFS", [X_INPUT])

# DP and DN down to the latch, up to the fold mirrors; TAIL over the pair
for net, y_line in (("DP", Y_DP), ("DN", Y_DN)):
    for x in rise(PAIR_N, net, y_line):
        via1(x, y_line)
for net in ("DP", "DN"):
    rise(PAIR_N, net, FOLD[0].y)
Y_TAIL = PAIR_N[0].top + 0.35
bus(Y_TAIL, rise(PAIR_N, "TAIL", Y_TAIL), "TAIL")
rise(FOLD, "TAIL", PAIR_N[0].top)
(x, y), = gates(PAIR_N, "CLK")
m1((x, y), (x, Y_CLK))
via1(x, Y_CLK)

# VSS of the tail and the fold diodes and resets
m1((0.0, PAIR_N[0].top), (0.0, DIODES[0].y))
Y_FOLD_VSS = DIODES[0].y + 0.15
bus(Y_FOLD_VSS, rise(DIODES + RESETS_F, "VSS", Y_FOLD_VSS), pad="wide", reach=[-X_INPUT - 1.45, X_INPUT + 1.45])
Y_FOLD_PTG = RESETS_F[0].gate[1]
bus(Y_FOLD_PTG, [x for x, _ in gates(RESETS_F + PARK, "PTG")], pad="wide")
for unit in PARK:
    x, = unit.pins("VSS")
    via1(x, Y_FOLD_VSS)

# FP and FN between the pairs, the fold diodes and the mirror gates
Y_FN, Y_FP = DIODES[0].top + 0.55, DIODES[0].top + 0.99
(xp, yp), = gates(DIODES, "FP")
(xn, yn), = gates(DIODES, "FN")
xfp, xfn = DIODES[0].pins("FP")[0], DIODES[1].pins("FN")[0]
m1((xfp, DIODES[0].top - 0.1), (xfp, yp))
m1((xfn, DIODES[1].top - 0.1), (xfn, yn))
rect("Metal1", xfp - 0.08, yp - 0.13, xp + 0.08, yp + 0.13)
rect("Metal1", xn - 0.08, yn - 0.13, xfn + 0.08, Y_FN + 0.105)
pair_fp = rise(PAIR_P, "FP", Y_FP)
m1((min(pair_fp), Y_FP), (min(pair_fp), yp))
via1((xn + xfn) / 2, Y_FN)
fp, fn = pair_fp[:], [(xn + xfn) / 2]
for x, y in gates(FOLD, "FP"):
    m1((x, y), (x, Y_FP))
    fp.append(v1(x, Y_FP, -0.1 if x > 0 else 0.1))
for (x, y), pair in zip(sorted(gates(FOLD, "FN")), rise(PAIR_P, "FN", Y_FN)):
    m1((x, y), (x, Y_FN), (pair, Y_FN))
    fn.append(v1((x + pair) / 2, Y_FN))
for x in rise(RESETS_F, "FP", Y_FP):
    fp.append(v1(x, Y_FP, -0.1))
for x in rise(RESETS_F, "FN", Y_FN):
    fn.append(v1(x, Y_FN, 0.1))
bus(Y_FP, fp, "FP")
bus(Y_FN, [], "FN", fn)

# ML on the inner PMOS units, REFS on the outer ones, CSP over both
Y_PML = PAIR_P[0].top + 0.31
Y_PREFS, Y_CSP = Y_PML + 0.44, Y_PML + 1.08
STRAP = {}
bus(Y_PML, [x for x, _ in gates(PAIR_P, "ML")], None, [-X_INPUT], pad="wide")
refs = []
for x, y in gates(PAIR_P, "REFS"):
    m1((x, y), (x, Y_PREFS))
    refs.append(x)
bus(Y_PREFS, refs, None, [X_INPUT])
for x, y1, y2 in ((-X_INPUT, Y_ML, Y_PML), (X_INPUT, Y_REFS, Y_PREFS)):
    via2(x, y1)
    via2(x, y2)
    path("Metal3", (x, y1), (x, y2))
csp = rise(PAIR_P, "CSP", Y_CSP)
m1((min(csp), Y_CSP), (max(csp), Y_CSP))
m1((0.0, Y_CSP), (0.0, TAIL_P[0].y))
y = (Y_FN + Y_FP) / 2
for unit, outer in zip(PARK, (min(csp), max(csp))):
    x, = unit.pins("CSP")
    m1((x, unit.top), (x, y), (outer, y), (outer, PAIR_P[0].y))

# PTG NAND: SCLK and DONEB below, PTG and VDDA above
Y_DONEB, Y_SCLK = Y_CSP + 0.44, Y_CSP + 0.88
for net, y_line in (("SCLK", Y_SCLK), ("DONEB", Y_DONEB)):
    xs = []
    for x, y in gates(NAND, net):
        m1((x, y), (x, y_line))
        xs.append(x)
    bus(y_line, xs, pad="tall")
Y_PTG = TAIL_P[0].gate[1]
ptg = rise(NAND, "PTG", Y_PTG)
m1((min(ptg), Y_PTG), (max(ptg), Y_PTG))
LABELS["PTG"] = ("Metal1", 0.0, Y_PTG)
Y_GS = TOP - 0.65
bus(Y_GS, [x for unit in NAND for x in unit.pins("GS")][::2])
via1(0.0, Y_PTG)
via2(0.0, Y_PTG, area=True)
via2(0.0, Y_FOLD_PTG)
path("Metal3", (0.0, Y_FOLD_PTG), (0.0, Y_PTG))
Y_TOP_VDDA = TAIL_P[0].top - 0.15
bus(Y_TOP_VDDA, [x for unit in TAIL_P + NAND for x in unit.pins("VDDA")], pad="tall")
Y_TOP_VSS = Y_PTG + 0.54
vss = rise(NAND, "VSS", Y_TOP_VSS)
m1((min(vss), Y_TOP_VSS), (max(vss), Y_TOP_VSS))

# DP and DN into the latch, and down beside it to the resets
Y_GAP = (LATCH_P[0].y + RESET_P[0].top) / 2
X_RESET = 3.1
for sign, net, y_line in ((-1, "DP", Y_DP), (1, "DN", Y_DN)):
    bus(y_line, rise(LATCH_N, net, y_line) + [sign * X_RESET], net, STRIPE[net])
    x, = [x for unit in RESET_P for x in unit.pins(net)]
    m1((sign * X_RESET, y_line), (sign * X_RESET, Y_GAP), (x, Y_GAP), (x, RESET_P[0].top))

# cross-coupled gates in the band under the NMOS latch
Y_LP = LATCH_N[0].y - 0.31
Y_LN = Y_LP - 0.74
for unit in LATCH_P + RESET_P:
    for net in ("LP", "LN"):
        for x in unit.pins(net):
            m1((x, LATCH_N[0].y), (x, unit.top))
lp, ln = [], []
for sign, net, y_line, found in ((-1, "LP", Y_LP, lp), (1, "LN", Y_LN, ln)):
    x, = [x for unit in LATCH_N for x in unit.pins(net)]
    found.append(v1(x, y_line, sign * 0.1))
(x, y), = gates(LATCH_N, "LP")
lp.append(x + 0.1)
via1(lp[-1], y, pad="tall")
for x, y in gates(LATCH_N, "LN"):
    m1((x, y), (x, Y_LN))
    ln.append(v1(x, Y_LN, 0.1 if x < 0 else -0.1))
for x, y in gates(LATCH_P, "LN"):
    ln.append(x + 0.1)
    via1(ln[-1], y, pad="tall")
for x, y in gates(LATCH_P, "LP"):
    m1((x, y), (x, Y_LP))
    lp.append(v1(x, Y_LP, -0.1))
bus(Y_LP, [], "LP", lp)
bus(Y_LN, [], "LN", ln)
Y_RESET_CLK = RESET_P[0].gate[1]
# the inner contacts' vias step towards the axis, clear of the LP and LN stripes
bus(Y_RESET_CLK, [x - (0.1 if 0 < x < 1 else -0.1 if -1 < x < 0 else 0) for x, _ in gates(RESET_P, "CLK")],
    pad="tall")
for upper, lower in ((LATCH_P[0], RESET_P[1]), (LATCH_P[1], RESET_P[2])):
    x1, x2 = upper.pins("VDDA")[0], lower.pins("VDDA")[0]
    m1((x1, upper.y), (x1, Y_GAP), (x2, Y_GAP), (x2, lower.top))

# ----------------------------------------------------------------------------
# Cut gate, keepers and flag latch
# ----------------------------------------------------------------------------
HOOKS = {}
LABELLED = ("MATCH", "MATCHB", "PRE", "SLEN", "SCLK", "OUTP", "OUTN", "CLK")


def hook(net, x, y_from, y_line, shift=0.0):
    """Metal1 from a contact or stripe end to its line, and a via there;
    hooks of one net closer than a via pitch share the via."""
    m1((x, y_from), (x, y_line))
    found = HOOKS.setdefault((net, y_line), [])
    near = [other for other in found if abs(other - x - shift) < 0.5]
    if near:
        rect("Metal1", min(x, near[0]) - 0.08, y_line - 0.105, max(x, near[0]) + 0.08, y_line + 0.105)
    else:
        found.append(v1(x, y_line, shift))


def stripes_to(units, lines, below):
    """Stripes to their lines; a via moves away from a contact beside it."""
    for unit in units:
        edge = unit.y if below else unit.top
        for index, (x, net) in enumerate(unit.stripes):
            if net in lines:
                shift = 0.1 if index == 0 and unit.at == "left" else \
                    -0.1 if index == len(unit.stripes) - 1 and unit.at == "right" else 0.0
                hook(net, x, edge, lines[net], shift)


def gates_to(units, lines):
    for unit in units:
        if unit.gate_net in lines and not unit.dummy:
            shift = {"left": -0.1, "right": 0.1}.get(unit.at, 0.0)
            hook(unit.gate_net, *unit.gate, lines[unit.gate_net], shift)


REACH = {}


def buses():
    """Lines through the hooks' vias, stretched to any points they must reach."""
    for (net, y), xs in HOOKS.items():
        bus(y, [], net if net in LABELLED else None, xs + REACH.pop((net, y), []))
    HOOKS.clear()


for net in ("LP", "LN"):
    x, = [x for unit in RESET_P for x in unit.pins(net)]
    hook(net, x, RESET_P[0].y, K_LINE[net])
gates_to(CUT_P + CUT_N, K_LINE)
stripes_to(CUT_N, K_LINE, False)
stripes_to(CUT_P, K_LINE, True)
buses()
stripes_to(CUT_N, K2_LINE, True)
buses()
for unit in CUT_N:
    for x, net in unit.stripes:
        if net in FEED and x == FEED[net]:
            m1((x, unit.y), (x, Y_FLAG + 0.31))

Y_MATCH = min(u.y for u in FLAG) - 0.5
BOTTOM = {"MATCH": Y_MATCH, "MATCHB": Y_MATCH - 0.44, "VSS": Y_MATCH - 0.98, "VDD": Y_MATCH - 0.98}
for unit in FLAG:
    for x, net in unit.stripes:
        if net in ("VSS", "VDD"):
            m1((x, unit.y), (x, BOTTOM[net]))
        else:
            hook(net, x, unit.y, BOTTOM[net])
gates_to(FLAG, BOTTOM)
buses()
xs = [x for unit in KEEP_P + DRIVERS[1:3] for x in unit.pins("VDD")]
m1((min(xs), BOTTOM["VDD"]), (max(xs), BOTTOM["VDD"]))
LABELS["VDD"] = ("Metal1", min(xs), BOTTOM["VDD"])

# ----------------------------------------------------------------------------
# Clock buffer, drivers and sampling switches
# ----------------------------------------------------------------------------
# Each inverter's gate and output run straight from its PMOS to its NMOS
# across the lines, which join them to the next stage.
X_SCLK = X_INPUT + 1.32
for p, n in zip(CLOCK_P, CLOCK_N):
    out = n.stripes[0][1]
    x_out = n.pins(out)[0]
    m1((x_out, p.y), (x_out, n.top))
    HOOKS.setdefault((out, CLOCK_LINE[out]), []).append(x_out)
    via1(x_out, CLOCK_LINE[out])
    pins = p.pins(out)
    y_strap = p.y + 0.25
    for x in pins:
        via1(x, y_strap)
    m2((min(pins), y_strap), (max(pins), y_strap))
gates_to(CLOCK_P + CLOCK_N, CLOCK_LINE)
HOOKS[("CLK", Y_CLK)].append(0.0)
HOOKS[("SCLK", CLOCK_LINE["SCLK"])].append(X_SCLK)
buses()

for sign, out, units_p, units_n, lines in ((-1, "ML", PRE_P, PRE_N, PRE_LINE), (1, "REFS", REF_P, REF_N, REF_LINE)):
    for p, n in zip(units_p, units_n):
        m1(p.gate, n.gate)
        hook(p.gate_net, p.gate[0], lines[p.gate_net], lines[p.gate_net])
        drain, = [net for net in lines if net in p.nets]
        x_out, = p.pins(drain)
        m1((x_out, p.top), (x_out, n.y))
        hook(drain, x_out, lines[drain], lines[drain])
    first = units_p[0].gate_net
    REACH[(first, lines[first])] = [units_p[0].gate[0] + sign * 0.6]

    # switch gates rise in Metal2 from the driver lines
    n, p = SWITCH[out]
    for unit in (n, p):
        x, y = unit.gate
        y_line = lines[unit.gate_net]
        REACH.setdefault((unit.gate_net, y_line), []).append(x)
        m2((x, y_line), (x, y))
        via1(x, y, pad="wide")
    buses()

    # the input on the axis side, and the PMOS's third input stripe over its active
    for x in n.pins(out):
        m1((x, n.top), (x, p.y))
    y_strap = Y_PML if out == "ML" else Y_PREFS
    xs = [v1(x, y_strap) for x in n.pins(out)]
    m2((sign * X_INPUT, y_strap), (max(xs, key=abs), y_strap))
    STRAP[out] = y_strap
    xs = [v1(x, p.top - 0.3) for x in p.pins(out)]
    m2((min(xs), p.top - 0.3), (max(xs), p.top - 0.3))
    source = "VPRE" if out == "ML" else "REF"
    for x in n.pins(source):
        m1((x, n.top), (x, p.y))
    y_comb = p.top + 0.63
    xs = rise([p], source, y_comb)
    tie("n", min(xs) - 0.15, y_comb - 0.15, max(xs) + 0.15, y_comb + 0.15)
    m1((min(xs), y_comb), (max(xs), y_comb))
    LABELS[source] = ("Metal1", xs[0], y_comb)
    well([p], (0, 0, 0, 0.75))

# CLK from the tail's line down to the resets
X_CLK = 2.9
m2((X_CLK, Y_CLK), (X_CLK, Y_RESET_CLK), (X_CLK - 0.4, Y_RESET_CLK))

# SCLK rises in Metal3 between the supply trunks, clear of the REFS riser
for y in (CLOCK_LINE["SCLK"], Y_SCLK):
    via2(X_SCLK, y, area=True)
path("Metal3", (X_SCLK, CLOCK_LINE["SCLK"]), (X_SCLK, Y_SCLK))
m2((X_SCLK, Y_SCLK), (NAND[-1].gate[0], Y_SCLK))

# ----------------------------------------------------------------------------
# Supplies and ties
# ----------------------------------------------------------------------------
# VDDA and VSS run in Metal3 on both sides of the core; every rail or line
# of a supply ends on its trunk through a stack of vias.
X_VDDA, X_VSS = X_INPUT + 0.9, X_INPUT + 1.74


def stack(x, y):
    via1(x, y)
    via2(x, y, area=True)


def rail(net, y, xs, trunks):
    rect("Metal1", min(xs + trunks) - 0.08, y - 0.105, max(xs + trunks) + 0.08, y + 0.105)
    for x in trunks:
        stack(x, y)


# NMOS rails
n_top = max(u.top for u in PRE_N)
for units, sign in ((PRE_N, -1), (REF_N, 1)):
    y = n_top + 0.35
    rail("VSS", y, rise(units, "VSS", y), [sign * X_VSS])
y = min(u.y for u in CLOCK_N) - 0.3
rail("VSS", y, rise(CLOCK_N, "VSS", y), [X_VSS])
rail("VSS", Y_TOP_VSS, rise(NAND, "VSS", Y_TOP_VSS), [-X_VSS, X_VSS])
tie("p", -4.0, Y_TOP_VSS - 0.15, 4.0, Y_TOP_VSS + 0.15)
xs = [x for unit in KEEP_N + DRIVERS[:1] for x in unit.pins("VSS")]
rail("VSS", BOTTOM["VSS"], xs, [-X_VSS])
tie("p", min(xs), BOTTOM["VSS"] - 0.15, max(xs), BOTTOM["VSS"] + 0.15)
LABELS["VSS"] = ("Metal1", min(xs), BOTTOM["VSS"])
rail("VSS", BOTTOM["VSS"], DRIVERS[-1].pins("VSS"), [X_VSS])
for sign in (-1, 1):
    m2((sign * X_VSS, K2_LINE["VSS"]), (sign * 3.0, K2_LINE["VSS"]))
    via2(sign * X_VSS, K2_LINE["VSS"], area=True)

for sign in (-1, 1):
    via2(sign * X_VSS, Y_FOLD_VSS, area=True)

# PMOS rails
for units, sign in ((PRE_P, -1), ):
    y = min(u.y for u in units) - 0.75
    xs = rise(units, "VDDA", y)
    rail("VDDA", y, xs, [sign * X_VDDA])
    tie("n", min(xs), y - 0.15, max(xs), y + 0.15)
y = (max(u.top for u in CLOCK_P) + min(u.y for u in REF_P)) / 2
rail("VDDA", y, rise(CLOCK_P, "VDDA", y) + rise(REF_P, "VDDA", y), [X_VDDA])
x = max(u.right for u in CLOCK_P) + 0.55
tie("n", x, CLOCK_P[0].y, x + 0.3, CLOCK_P[0].y + 1.0)
m1((x + 0.15, CLOCK_P[0].y + 0.5), (x + 0.15, y), (max(u.pins("VDDA")[0] for u in CLOCK_P), y))
for sign in (-1, 1):
    m2((sign * X_VDDA, Y_TOP_VDDA), (sign * 2.0, Y_TOP_VDDA))
    via2(sign * X_VDDA, Y_TOP_VDDA, area=True)
    path("Metal3", (sign * X_VDDA, Y_TOP_VDDA), (sign * X_VDDA, CUT_P[1].y + 0.15))
    path("Metal3", (sign * X_VSS, Y_TOP_VSS), (sign * X_VSS, BOTTOM["VSS"]))

# VDDA of the latch, resets and cut gate
Y_CUT_VDDA = CUT_P[1].y + 0.15
path("Metal3", (-X_VDDA, Y_CUT_VDDA), (X_VDDA, Y_CUT_VDDA))
for unit in RESET_P + CUT_P:
    for x in unit.pins("VDDA"):
        inward = -0.1 if unit in CUT_P[1:5] and x > 0 else 0.1 if unit in CUT_P[1:5] else 0.0
        via1(x + inward, Y_CUT_VDDA, pad="tall" if unit.height < 0.5 else None)
        if abs(x) < X_VDDA:
            via2(x + inward, Y_CUT_VDDA, area=True)
        else:
            ends = sorted((x, (1 if x > 0 else -1) * (X_INPUT + 0.3)))
            rect("Metal2", ends[0], Y_CUT_VDDA - 0.145, ends[1], Y_CUT_VDDA + 0.145)
for sign in (-1, 1):
    via2(sign * X_VDDA, Y_CUT_VDDA, area=True)
x = CUT_P[0].x - 0.7
tie("n", x, CUT_P[0].y, x + 0.3, CUT_P[0].top)
via1(x + 0.15, Y_CUT_VDDA)
m2((x + 0.15, Y_CUT_VDDA), (CUT_P[0].x, Y_CUT_VDDA))

# ties of the top well
for sign in (-1, 1):
    x = sign * (max(u.right for u in NAND if u.kind == "pmos") + 0.55)
    tie("n", x - 0.15, TOP - 0.8, x + 0.15, TOP)
    via1(x, Y_TOP_VDDA)
    m2((x, Y_TOP_VDDA), (sign * 2.0, Y_TOP_VDDA))
x = DRIVERS[2].right + 0.55
low = min(u.y for u in FLAG if u.kind == "pmos")
tie("n", x - 0.15, low, x + 0.15, Y_FLAG)
m1((x, low), (x, BOTTOM["VDD"]), (DRIVERS[2].pins("VDD")[0], BOTTOM["VDD"]))

# DONEB from the cut gate up the left side to the PTG NAND, in Metal3
X_DONEB = -X_INPUT - 1.32
m2((X_DONEB, K_LINE["DONEB"]), (-3.3, K_LINE["DONEB"]))
m2((X_DONEB, Y_DONEB), (NAND[0].gate[0], Y_DONEB))
for y in (K_LINE["DONEB"], Y_DONEB):
    via2(X_DONEB, y)
path("Metal3", (X_DONEB, K_LINE["DONEB"]), (X_DONEB, Y_DONEB))

# ----------------------------------------------------------------------------
# Reference capacitor
# ----------------------------------------------------------------------------
# The MIM lies over the REF side, its Metal5 bottom plate on the VSS trunk.
# The top plate leaves on TopMetal1 to a Metal5 island over the REFS strap;
# ML gets the same island over its own strap, so both inputs carry it.
SIDE, LENGTH = DEVICES["XC_REFS"]["w"], DEVICES["XC_REFS"]["l"]
X_ISLAND = X_VSS + 0.85


def island(x, y):
    via2(x, y)
    via3(x, y)
    via4(x, y)
    square("Metal3", x, y, 0.38)
    square("Metal4", x, y, 0.62)
    square("Metal5", x, y, 0.62)
    square("TopVia1", x, y, 0.42)


x0 = grid(X_VDDA - 1.45)
y0 = grid(STRAP["REFS"] - 0.31 - 0.3 - 0.6 - LENGTH)
cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{SIDE:.2f}u", "l": f"{LENGTH:.2f}u"})
top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, y0)))
for sign, net in ((1, "REFS"), (-1, "ML")):
    island(sign * X_ISLAND, STRAP[net])
    rect("TopMetal1", sign * X_ISLAND - 0.85, y0 + LENGTH - 0.135 - 0.5, sign * X_ISLAND + 0.85, STRAP[net] + 0.63)
via4(X_VSS, y0 - 0.3)
via3(X_VSS, y0 - 0.3)
square("Metal4", X_VSS, y0 - 0.3, 0.38)

# drain holds: TAIL down the dummies' outer stripes, DONE up each side in Metal3
X_DONE = X_INPUT + 4.05
for sign, unit in zip((-1, 1), HOLD):
    x_tail, = unit.pins("TAIL")
    m1((x_tail, PAIR_N[0].y), (x_tail, unit.top))
    x_drain, = [x for x, net in unit.stripes if net != "TAIL"]
    rect("Metal1", min(x_drain, sign * X_RESET) - 0.08, unit.y, max(x_drain, sign * X_RESET) + 0.08, unit.top)
    x, y = unit.gate
    via1(x, y, pad="tall")
    m2((x, y), (sign * X_DONE, y))
    for y_end in (y, K_LINE["DONE"]):
        via2(sign * X_DONE, y_end)
    path("Metal3", (sign * X_DONE, y), (sign * X_DONE, K_LINE["DONE"]))
    m2((sign * X_DONE, K_LINE["DONE"]), (sign * 3.0, K_LINE["DONE"]))

# stack node pull-downs: node straight up from the stack, gate from the
# stack's outer contact, VSS over to the trunk in Metal2
for sign, unit, stack in zip((-1, 1), STACK_PULL, (CUT_P[1], CUT_P[4])):
    node = unit.nets[0] if sign < 0 else unit.nets[-1]
    x, = unit.pins(node)
    m1((x, stack.top), (x, unit.y))
    xg, yg = stack.gate
    m1((xg, yg), (xg, unit.gate[1]), unit.gate)
    x, = unit.pins("VSS")
    y = unit.top + 0.3
    m1((x, unit.top), (x, y))
    via1(x, y)
    m2((x, y), (sign * X_VSS, y))
    via2(sign * X_VSS, y, area=True)

# Stripes of the nodes inside a stack reach nowhere; they are lengthened
# away from the gates to the minimum Metal1 area.
INNER = ("XD1", "XD2", "KP", "KN")
for unit in CUT_P + CUT_N:
    for x, net in unit.stripes:
        if net in INNER:
            y = unit.top if unit.side == "s" else unit.y
            m1((x, y), (x, y + (0.28 if unit.side == "s" else -0.28)))

# wells
well(PAIR_P + [u for u in TAIL_P + NAND if u.kind == "pmos"], (0.3, 0, 0.3, 0))
well(LATCH_P + RESET_P)
well(CUT_P[:1], (0.7, 0, 0, 0))
well(CUT_P[-2:])
x1, y1, x2, y2 = box(CUT_P, 0.31)
rect("NWell", x1 - 0.7, y1, x2, CUT_P[1].top + 0.31)
well([u for u in FLAG if u.kind == "pmos"], (0, 0, 0.75, 0))
well(PRE_P, (0, 0.85, 0, 0))
well(CLOCK_P + REF_P, (0, 0, 0.85, 0), implant=True)

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
# Ports, and the inner nets that the testbenches probe
LABELS["VDDA"] = ("Metal2", 0.0, Y_TOP_VDDA)
for net in ("PRE", "SLEN", "SCLK", "VPRE", "ML", "REF", "MATCH", "MATCHB", "VDD", "VDDA", "VSS",
            "CLK", "REFS", "OUTP", "OUTN", "LP", "LN", "PTG"):
    metal, x, y = LABELS[net]
    top.shapes(layout.layer(LAYERS[metal][0], TEXT_PURPOSE)).insert(db.DText(net, db.DTrans(db.DVector(grid(x), grid(y)))))

layout.write(OUTPUT)
