# ============================================================================
# check_rules.py  Latch-up tie distance and wide-metal spacing of a layout
# ============================================================================
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers of the kit's layer map (layer, datatype)
# ----------------------------------------------------------------------------
ACTIV = (1, 0)
PSD   = (14, 0)
NWELL = (31, 0)
METALS = {
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "metal3":    (30, 0),
    "metal4":    (50, 0),
    "metal5":    (67, 0),
    "topmetal2": (134, 0),
}

# ----------------------------------------------------------------------------
# Rules, in um
# ----------------------------------------------------------------------------
TIE_REACH = 20.0        # LU.b

# metal: [(line wider than, parallel run above, minimum space)]
WIDE_SPACE = {
    "metal1":    [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)],
    "metal2":    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "metal3":    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "metal4":    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "metal5":    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "topmetal2": [(5.0, 50.0, 5.0)],
}


def read(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells")
    top = tops[0]

    def region(number):
        index = layout.find_layer(*number)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    return layout.dbu, region


# ----------------------------------------------------------------------------
# N+ area outside a well, farther than the reach from every substrate tie
# ----------------------------------------------------------------------------
def far_from_ties(dbu, region):
    activ, psd, nwell = region(ACTIV), region(PSD), region(NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    reach = round(TIE_REACH / dbu)
    # The 256-gon lies inside the circle, so the reach is short by at most 0.01 %.
    circle = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), 256)
    covered = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()
    return (nplus - covered).merged().count()


# ----------------------------------------------------------------------------
# Space beside a wide line
# ----------------------------------------------------------------------------
# The wide parts of a metal are what survives an opening by just over half
# the width. A pair of facing edges closer than the space, over more than the
# run, counts when one of its edges borders a wide part over more than the
# run, so a narrow stub that merely ends on a wide plate is not counted.
def wide_space(dbu, metal, wider, run, space):
    half = round(wider / 2 / dbu) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0
    shortest = round(run / dbu) + 1
    pairs = metal.space_check(round(space / dbu), metrics=db.Metrics.Projection, min_projection=shortest)
    near = wide.sized(1)
    count = 0
    for pair in pairs.each():
        along = [db.Edges([edge]).inside_part(near).length() for edge in (pair.first, pair.second)]
        if max(along) >= shortest:
            count += 1
    return count


def main(argv):
    if len(argv) != 2:
        print("usage: check_rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        dbu, region = read(argv[1])
    except Exception as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 1

    figures = {"lu_b": far_from_ties(dbu, region)}
    total = 0
    for name, rules in WIDE_SPACE.items():
        metal = region(METALS[name])
        count = sum(wide_space(dbu, metal, *rule) for rule in rules)
        figures[f"wide_space_{name}"] = count
        total += count
    figures["wide_space"] = total

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
