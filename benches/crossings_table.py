#!/usr/bin/env python3
# ============================================================================
# crossings_table.py  Summary of the sense and array benches at crossings
# ============================================================================
import argparse
import math
import os
import re
import sys

SENSE_FIGURES = ("wrong_decisions", "t_clk_flag_ps", "i_resid_na", "v_low_latch_mv",
                 "dv_kick_mv", "ml_settle_mv", "refs_settle_mv")
ARRAY_FIGURES = ("t_far_miss_09_ps", "t_far_miss_03_ps", "droop_09_mv", "droop_03_mv",
                 "sl_edge_ps", "sl_fall_ps", "c_ml_ff", "write_errors")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
SENSE_RUN = re.compile(r"^(?P<corner>\w+?)_vcm_(?P<vcm>[-0-9.]+)_vdiff_[-0-9.]+$")


class CrossingError(Exception):
    pass


def read_figures(log, names):
    """The named figures of one run log; None for a figure not printed once."""
    if not os.path.isfile(log):
        raise CrossingError(f"{log}: missing")
    found = {name: [] for name in names}
    with open(log) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match and match.group(1) in found:
                found[match.group(1)].append(match.group(2))
    figures = {}
    for name, texts in found.items():
        figures[name] = None
        if len(texts) == 1:
            try:
                value = float(texts[0])
            except ValueError:
                continue
            if math.isfinite(value):
                figures[name] = value
    return figures


def runs(folder, bench):
    path = os.path.join(folder, "spec", bench)
    if not os.path.isdir(path):
        return {}
    return {name: os.path.join(path, name, "run.log") for name in sorted(os.listdir(path))}


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def cell(figures, name, wrong_allowed=False):
    value = figures.get(name)
    if value is None:
        return "wrong decision" if wrong_allowed else "missing"
    return f"{value:.4g}"


def markdown(heads, lines):
    text = ["| " + " | ".join(heads) + " |", "|" + "|".join("---" for _ in heads) + "|"]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def sense_table(root, crossings, levels, problems):
    lines = []
    for crossing in crossings:
        folder = os.path.join(root, crossing, "sense")
        by_level = {}
        for name, log in runs(folder, "sense").items():
            match = SENSE_RUN.match(name)
            if not match or match.group("corner") != crossing:
                problems.append(f"{folder}: {name} is not a sense run of {crossing}")
                continue
            by_level[float(match.group("vcm"))] = log
        for level in levels:
            if level not in by_level:
                problems.append(f"{crossing} vcm {level:g}: no sense run")
                figures = {}
            else:
                try:
                    figures = read_figures(by_level[level], SENSE_FIGURES)
                except CrossingError as error:
                    problems.append(str(error))
                    figures = {}
            # a wrong decision prints no flag delay, and says so
            wrong = figures.get("wrong_decisions")
            wrong_allowed = wrong is not None and wrong > 0
            row = [crossing, f"{level:g}"]
            for name in SENSE_FIGURES:
                row.append(cell(figures, name, name == "t_clk_flag_ps" and wrong_allowed))
                if row[-1] == "missing" and figures:
                    problems.append(f"{crossing} vcm {level:g}: no {name} in {by_level[level]}")
            lines.append(row)
    return markdown(["Crossing", "vcm (V)"] + list(SENSE_FIGURES), lines)


def array_table(root, crossings, problems):
    lines = []
    for crossing in crossings:
        folder = os.path.join(root, crossing, "array")
        logs = runs(folder, "array")
        figures = {}
        if len(logs) != 1:
            problems.append(f"{folder}: {len(logs)} array runs, expected one")
        else:
            log = next(iter(logs.values()))
            try:
                figures = read_figures(log, ARRAY_FIGURES)
                problems += [f"{crossing}: no {name} in {log}" for name in ARRAY_FIGURES
                             if figures[name] is None]
            except CrossingError as error:
                problems.append(str(error))
        lines.append([crossing] + [cell(figures, name) for name in ARRAY_FIGURES])
    return markdown(["Crossing"] + list(ARRAY_FIGURES), lines)


def summary(root, crossings, levels):
    problems = []
    text = "\n\n".join([
        "Sense bench at the crossings (extracted sense core)",
        sense_table(root, crossings, levels, problems),
        "Array bench at the crossings (schematic array, extracted sense core)",
        array_table(root, crossings, problems)])
    return text, problems


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Summary of the benches at the crossings")
    parser.add_argument("--vcm", required=True, help="common modes of the sense runs, 0.05,0.3")
    parser.add_argument("folder", help="holds CROSSING/sense and CROSSING/array")
    parser.add_argument("crossings", nargs="+")
    args = parser.parse_args(argv)
    try:
        levels = [float(level) for level in args.vcm.split(",")]
    except ValueError:
        print(f"crossings_table: bad --vcm {args.vcm}", file=sys.stderr)
        return 1
    text, problems = summary(args.folder, args.crossings, levels)
    print(text)
    for problem in problems:
        print(f"crossings_table: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
