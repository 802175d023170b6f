# ============================================================================
# well_check.py  Sense runs again with the n-well junctions added
# ============================================================================
"""usage: well_check.py WELLS OUT RUN [RUN ...]"""
import math
import os
import re
import shutil
import subprocess
import sys

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$", re.M)


# ----------------------------------------------------------------------------
# Wells
# ----------------------------------------------------------------------------
# Magic extracts no n-well. Each well of the wells file (net, area in um2,
# edge in um) goes into the extracted mlsa as the kit's ddnwpsub diode.
def read_wells(path):
    wells = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            if len(words) != 3:
                raise ValueError(f"{path}:{number}: expected NET AREA EDGE, got {line.strip()!r}")
            net, area, edge = words[0], float(words[1]), float(words[2])
            if area <= 0 or edge <= 0:
                raise ValueError(f"{path}:{number}: area and edge must be positive")
            wells.append((net, area, edge))
    if not wells:
        raise ValueError(f"{path}: no wells")
    return wells


def rectangle(area, edge):
    """Width and length of a rectangle with this area and perimeter.

    A drawn well is rarely a rectangle. The kit's diode takes area and edge
    from w and l, so the rectangle with the same area and edge gives the same
    junction.
    """
    half = edge / 2
    discriminant = half * half - 4 * area
    if discriminant < 0:
        raise ValueError(f"edge {edge} um is too short for {area} um2")
    width = (half - math.sqrt(discriminant)) / 2
    return width, half - width


def add_wells(cells, wells):
    match = re.search(r"^\.subckt mlsa ([^\n]*)\n(.*?)^\.ends", cells, re.M | re.S)
    if not match:
        raise ValueError("no .subckt mlsa in the netlist")
    body = match.group(2)
    nets = set(match.group(1).split())
    for line in body.splitlines():
        if line and line[0] in "XxMmCcRr":
            nets.update(word for word in line.split()[1:] if "=" not in word)
    lines = []
    for index, (net, area, edge) in enumerate(wells):
        if net not in nets:
            raise ValueError(f"well net {net} is not a net of mlsa")
        width, length = rectangle(area, edge)
        lines.append(f"XWELL{index} {net} VSS ddnwpsub w={width:.4f}u l={length:.4f}u\n")
    return cells[:match.end(2)] + "".join(lines) + cells[match.end(2):]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def figures(text):
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


def rerun(run, out, wells):
    init = os.path.join(run, "..", "..", "..", "spice", ".spiceinit")
    for needed in (os.path.join(run, "run.sp"), os.path.join(run, "cells.spice"),
                   os.path.join(run, "run.log"), init):
        if not os.path.isfile(needed):
            raise FileNotFoundError(needed)
    os.makedirs(out, exist_ok=True)
    shutil.copy(init, os.path.join(out, ".spiceinit"))
    # the deck may name files of its own folder, such as the co-simulated sequencer
    for name in os.listdir(run):
        if name not in ("cells.spice", "run.log") and os.path.isfile(os.path.join(run, name)):
            shutil.copy(os.path.join(run, name), out)
    with open(os.path.join(run, "cells.spice")) as handle:
        cells = add_wells(handle.read(), wells)
    with open(os.path.join(out, "cells.spice"), "w") as handle:
        handle.write(cells)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(out, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {out}")
    with open(os.path.join(run, "run.log")) as handle:
        before = figures(handle.read())
    return before, figures(log)


def main(argv):
    if len(argv) < 4:
        sys.exit(__doc__)
    wells = read_wells(argv[1])
    for net, area, edge in wells:
        print(f"well on {net}: {area:.2f} um2, {edge:.2f} um of edge")
    status = 0
    for run in argv[3:]:
        name = os.path.basename(os.path.normpath(run))
        before, after = rerun(run, os.path.join(argv[2], name), wells)
        if not after:
            print(f"{name}: no figure with the wells")
            status = 1
        for figure in sorted(before):
            if figure in after:
                print(f"{name} {figure}: {before[figure]:.6g} without, {after[figure]:.6g} with the wells")
            else:
                print(f"{name} {figure}: {before[figure]:.6g} without, missing with the wells")
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
