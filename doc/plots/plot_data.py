# ============================================================================
# plot_data.py  Figures and waveforms read for the datasheet plots
# ============================================================================
import csv
import math
import os
import re

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
OFFSET_RUN = re.compile(r"^(?P<corner>\w+?)_vcm_(?P<vcm>[-0-9.]+)_sample_(?P<sample>[0-9]+)$")
NOMINAL_RUN = re.compile(r"^\w+?_vcm_[-0-9.]+$")
SETTING = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")


class PlotDataError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotDataError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise PlotDataError(f"{where}: {text!r} is not a finite number")
    return value


# ----------------------------------------------------------------------------
# Specification rows of values.csv
# ----------------------------------------------------------------------------
def read_rows(path, row):
    """Every value of one row, as dicts of corner, settings, value and unit."""
    if not os.path.isfile(path):
        raise PlotDataError(f"{path}: missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or [])
        if missing:
            raise PlotDataError(f"{path}: no column {', '.join(sorted(missing))}")
        found = []
        for line, entry in enumerate(reader, start=2):
            if entry["row"] != row:
                continue
            place = f"{path}:{line}"
            words = (entry["where"] or "").split()
            if not words:
                raise PlotDataError(f"{place}: no corner in the where column")
            settings = {}
            for word in words[1:]:
                setting = SETTING.match(word)
                if not setting:
                    raise PlotDataError(f"{place}: {word!r} is not NAME=VALUE")
                settings[setting.group(1)] = number(setting.group(2), place)
            found.append({"corner": words[0], "settings": settings,
                          "value": number(entry["value"], place), "unit": entry["unit"]})
    if not found:
        raise PlotDataError(f"{path}: no row {row}")
    return found


def curves(rows, setting, unit):
    """Values against one setting, a list of (setting, value) for each corner."""
    by_corner = {}
    for entry in rows:
        if entry["unit"] != unit:
            raise PlotDataError(f"{entry['corner']}: unit {entry['unit']!r}, expected {unit!r}")
        if setting not in entry["settings"]:
            raise PlotDataError(f"{entry['corner']}: no {setting} in the where column")
        level = entry["settings"][setting]
        points = by_corner.setdefault(entry["corner"], {})
        if level in points:
            raise PlotDataError(f"{entry['corner']}: two values at {setting}={level:g}")
        points[level] = entry["value"]
    return {corner: sorted(points.items()) for corner, points in by_corner.items()}


# ----------------------------------------------------------------------------
# Figures printed in run logs
# ----------------------------------------------------------------------------
def read_figure(log, name):
    """The one value printed as 'name = number' in a run log."""
    if not os.path.isfile(log):
        raise PlotDataError(f"{log}: missing")
    found = []
    with open(log, errors="replace") as handle:
        for line in handle:
            figure = FIGURE.match(line.strip())
            if figure and figure.group(1) == name:
                found.append(figure.group(2))
            elif line.startswith(name + " ") or line.startswith(name + "="):
                raise PlotDataError(f"{log}: garbled line {line.strip()!r}")
    if len(found) != 1:
        raise PlotDataError(f"{log}: {len(found)} {name} lines, expected one")
    return number(found[0], f"{log}: {name}")


def read_offsets(folder, samples):
    """vos_mv of every offset run in a sign-off output folder.

    Returns the corner and a dict of common mode to the offsets in sample
    order.
    """
    runs = os.path.join(folder, "spec", "offset")
    if not os.path.isdir(runs):
        raise PlotDataError(f"{runs}: no offset runs")
    corners = set()
    by_level = {}
    for name in sorted(os.listdir(runs)):
        run = OFFSET_RUN.match(name)
        # the flip point with no mismatch runs beside the samples
        if not run and NOMINAL_RUN.match(name):
            continue
        if not run:
            raise PlotDataError(f"{runs}/{name}: not an offset run folder")
        corners.add(run.group("corner"))
        level = number(run.group("vcm"), f"{runs}/{name}")
        log = os.path.join(runs, name, "run.log")
        by_level.setdefault(level, {})[int(run.group("sample"))] = read_figure(log, "vos_mv")
    if not by_level:
        raise PlotDataError(f"{runs}: no offset runs")
    if len(corners) != 1:
        raise PlotDataError(f"{runs}: runs at {', '.join(sorted(corners))}, expected one corner")
    for level, by_sample in by_level.items():
        if sorted(by_sample) != list(range(1, samples + 1)):
            raise PlotDataError(f"{runs}: vcm {level:g} has {len(by_sample)} samples, "
                                f"expected 1 to {samples}")
    offsets = {level: [by_sample[n] for n in sorted(by_sample)]
               for level, by_sample in sorted(by_level.items())}
    return corners.pop(), offsets


def sigma(values):
    """Sample standard deviation (n - 1), as the sign-off row takes it."""
    if len(values) < 2:
        raise PlotDataError("a sigma needs two samples or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# ----------------------------------------------------------------------------
# Waveforms written by wrdata
# ----------------------------------------------------------------------------
def run_folder(folder, bench):
    """The one run folder of a bench in a sign-off output folder."""
    runs = os.path.join(folder, "spec", bench)
    names = sorted(os.listdir(runs)) if os.path.isdir(runs) else []
    if len(names) != 1:
        raise PlotDataError(f"{runs}: {len(names)} runs, expected one")
    return os.path.join(runs, names[0])


def read_wrdata(path, names):
    """Columns of a wrdata file with one time column and a header line."""
    if not os.path.isfile(path):
        raise PlotDataError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise PlotDataError(f"{path}: empty")
    header, rows = lines[0], lines[1:]
    for name in names:
        if name not in header:
            raise PlotDataError(f"{path}: no column {name} in {' '.join(header)}")
    if not rows:
        raise PlotDataError(f"{path}: no data under the header")
    columns = {name: [] for name in header}
    for count, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise PlotDataError(f"{path}:{count}: {len(row)} values, expected {len(header)}")
        for name, text in zip(header, row):
            columns[name].append(number(text, f"{path}:{count}"))
    times = columns[header[0]]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise PlotDataError(f"{path}: {header[0]} goes backwards")
    return {name: columns[name] for name in [header[0]] + list(names)}


def read_supply_wave(folder, vdd, start_ns, stop_ns):
    """VDDA current drawn (uA), SCLK edges and the currents after resolution.

    folder is a sign-off output folder of the supply_wave bench.
    """
    run = run_folder(folder, "supply_wave")
    columns = read_wrdata(os.path.join(run, "supply_wave.txt"), ["i(vvdda)", "v(sclk)"])
    times = columns["time"]
    shown = [n for n, time in enumerate(times) if start_ns <= time * 1e9 <= stop_ns]
    if not shown:
        raise PlotDataError(f"{run}/supply_wave.txt: nothing from {start_ns} to {stop_ns} ns")

    # The source current flows into VDDA's plus terminal, so drawn is its negative
    log = os.path.join(run, "run.log")
    return {"ns": [times[n] * 1e9 for n in shown],
            "ua": [-columns["i(vvdda)"][n] * 1e6 for n in shown],
            "edges": [(time * 1e9, sense) for time, sense in
                      crossings(times, columns["v(sclk)"], vdd / 2)
                      if start_ns <= time * 1e9 <= stop_ns],
            "after_na": [read_figure(log, "i_vdda_match_na"), read_figure(log, "i_vdda_miss_na")]}


def current_text(nanoamps):
    """A current in nA below 1 uA, else in uA."""
    if abs(nanoamps) < 1000:
        return f"{nanoamps:.1f} nA"
    return f"{nanoamps / 1000:.1f} uA"


def crossings(times, values, level):
    """Interpolated times at which values cross level, with +1 rising, -1 falling."""
    edges = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            when = times[index - 1] + share * (times[index] - times[index - 1])
            edges.append((when, 1 if after >= 0 else -1))
    return edges
