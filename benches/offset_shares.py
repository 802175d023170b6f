#!/usr/bin/env python3
# ============================================================================
# offset_shares.py  Offset sigma of the sense core by device group
# ============================================================================
import argparse
import fnmatch
import math
import os
import re
import shutil
import sys

# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------
# Patterns are SUBCIRCUIT/INSTANCE. A device that no pattern names is in
# "other", so a device added later is counted there until it is listed.
GROUPS = (
    ("input_pairs",        "input pairs",        ("sense_amp/XMN_INP", "sense_amp/XMN_INN",
                                                  "sense_amp/XMP_INP", "sense_amp/XMP_INN")),
    ("fold_mirrors",       "fold mirrors",       ("sense_amp/XMN_FD*", "sense_amp/XMN_FM*")),
    ("latch_keepers",      "latch and keepers",  ("sense_amp/XMN_L*", "sense_amp/XMP_L*",
                                                  "sense_amp/XMN_K*")),
    ("precharge_switches", "precharge switches", ("ml_precharge/XMN_SW", "ml_precharge/XMP_SW",
                                                  "ref_sample/XMN_SW", "ref_sample/XMP_SW")),
)
OTHER = ("other", "everything else")
WHOLE = ("whole", "whole core")

# Kit devices whose mismatch the instance parameter mm_ok switches
MISMATCH_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"}

TOP_FILE = "ip/mlsa.sp"
COPIED = ("ip", "benches", "signoff")
RUN_FOLDER = re.compile(r"^(?P<corner>\w+?)_vcm_(?P<vcm>[-0-9.]+)_sample_(?P<sample>\d+)$")
FIGURE = re.compile(r"^vos_mv = (\S+)\s*$")


class ShareError(Exception):
    pass


def group_keys():
    return [key for key, _, _ in GROUPS] + [OTHER[0], WHOLE[0]]


def group_of(subckt, instance):
    name = f"{subckt}/{instance}".lower()
    for key, _, patterns in GROUPS:
        if any(fnmatch.fnmatchcase(name, pattern.lower()) for pattern in patterns):
            return key
    return OTHER[0]


# ----------------------------------------------------------------------------
# Netlist copy
# ----------------------------------------------------------------------------
def included_files(root, top):
    """The top file and every file it includes, as paths relative to root."""
    order, pending = [], [top]
    while pending:
        path = os.path.normpath(pending.pop(0))
        if path in order:
            continue
        full = os.path.join(root, path)
        if not os.path.isfile(full):
            raise ShareError(f"{path}: no such file")
        order.append(path)
        with open(full) as handle:
            for line in handle:
                words = line.split()
                if len(words) >= 2 and words[0].lower() == ".include":
                    pending.append(os.path.join(os.path.dirname(path), words[1].strip("'\"")))
    return order


def code_part(line):
    """The line without an inline comment ($ or ;)."""
    match = re.search(r"\s[$;]", line)
    return line[:match.start()] if match else line


def mismatch_devices(lines):
    """(first line index, last line index, subckt, instance) of each device."""
    devices = []
    subckt = ""
    index = 0
    while index < len(lines):
        words = code_part(lines[index]).split()
        first = index
        index += 1
        if not words:
            continue
        if words[0].lower() == ".subckt":
            subckt = words[1]
            continue
        if words[0].lower() == ".ends":
            subckt = ""
            continue
        if words[0][0] not in "xX":
            continue
        while index < len(lines) and lines[index].lstrip().startswith("+"):
            words += code_part(lines[index]).lstrip()[1:].split()
            index += 1
        model = [word for word in words[1:] if "=" not in word][-1:]
        if model and model[0].lower() in MISMATCH_MODELS:
            devices.append((first, index - 1, subckt, words[0]))
    return devices


def without_mm_ok(line):
    body = code_part(line.rstrip("\n"))
    rest = line.rstrip("\n")[len(body):]
    return re.sub(r"\s+mm_ok\s*=\s*\S+", "", body, flags=re.IGNORECASE), rest


def switch_off(lines, first, last):
    """mm_ok=0 on one device, after its last parameter and ahead of any comment."""
    for index in range(first, last + 1):
        body, rest = without_mm_ok(lines[index])
        if index == last:
            body = f"{body.rstrip()} mm_ok=0"
        lines[index] = f"{body}{rest}\n"


def copy(group, folder, root="."):
    if group not in group_keys():
        raise ShareError(f"unknown group {group}; groups are {' '.join(group_keys())}")
    if os.path.exists(folder):
        shutil.rmtree(folder)
    for name in COPIED:
        shutil.copytree(os.path.join(root, name), os.path.join(folder, name))

    kept = {key: [] for key in group_keys()}
    for path in included_files(root, TOP_FILE):
        with open(os.path.join(root, path)) as handle:
            lines = handle.readlines()
        for first, last, subckt, instance in mismatch_devices(lines):
            owner = group_of(subckt, instance)
            kept[owner].append(f"{subckt}/{instance}")
            if group != WHOLE[0] and owner != group:
                switch_off(lines, first, last)
        with open(os.path.join(folder, path), "w") as handle:
            handle.writelines(lines)

    everything = sum(len(names) for names in kept.values())
    if everything == 0:
        raise ShareError(f"no mismatch device found under {TOP_FILE}")
    for key in group_keys()[:-1]:
        if not kept[key]:
            raise ShareError(f"group {key} names no device of the netlist")
    names = everything if group == WHOLE[0] else len(kept[group])
    listed = "all" if group == WHOLE[0] else " ".join(kept[group])
    return f"{group}: mismatch kept on {names} of {everything} devices ({listed})"


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def read_offsets(folder, samples, levels):
    """vos_mv of every run under folder/spec/offset, by common mode."""
    runs = os.path.join(folder, "spec", "offset")
    if not os.path.isdir(runs):
        raise ShareError(f"{runs}: no offset runs")
    values = {level: {} for level in levels}
    for name in sorted(os.listdir(runs)):
        match = RUN_FOLDER.match(name)
        if not match:
            raise ShareError(f"{runs}/{name}: not an offset run folder")
        level = float(match.group("vcm"))
        if level not in values:
            raise ShareError(f"{runs}/{name}: common mode {level} was not asked for")
        log = os.path.join(runs, name, "run.log")
        if not os.path.isfile(log):
            raise ShareError(f"{log}: missing")
        found = []
        with open(log) as handle:
            for line in handle:
                figure = FIGURE.match(line.strip())
                if figure:
                    found.append(figure.group(1))
        if len(found) != 1:
            raise ShareError(f"{log}: {len(found)} vos_mv lines, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise ShareError(f"{log}: vos_mv = {found[0]} is not a number")
        if not math.isfinite(value):
            raise ShareError(f"{log}: vos_mv = {found[0]}")
        values[level][int(match.group("sample"))] = value
    for level, by_sample in values.items():
        if sorted(by_sample) != list(range(1, samples + 1)):
            raise ShareError(f"{runs}: vcm {level} has samples {sorted(by_sample)}, "
                             f"expected 1 to {samples}")
    return {level: [by_sample[n] for n in sorted(by_sample)] for level, by_sample in values.items()}


def sigma(values):
    """Sample standard deviation (n - 1)."""
    if len(values) < 2:
        raise ShareError("a sigma needs two samples or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def table(folder, samples, levels):
    titles = {key: title for key, title, _ in GROUPS}
    titles.update(dict([OTHER, WHOLE]))
    sigmas = {}
    for key in group_keys():
        offsets = read_offsets(os.path.join(folder, key, "sim"), samples, levels)
        sigmas[key] = {level: sigma(offsets[level]) for level in levels}

    parts = group_keys()[:-1]
    rss = {level: math.sqrt(sum(sigmas[key][level] ** 2 for key in parts)) for level in levels}
    heads = [f"vcm {level:g} V" for level in levels]
    width = max(len(title) for title in titles.values())
    lines = [f"Offset sigma in mV by device group, {samples} samples, tt (schematic)", "",
             f"| {'Group':<{width}} | " + " | ".join(heads) + " |",
             f"|{'-' * (width + 2)}|" + "|".join("-" * (len(head) + 2) for head in heads) + "|"]

    def row(title, numbers):
        cells = [f"{numbers[level]:>{len(head)}.2f}" for level, head in zip(levels, heads)]
        lines.append(f"| {title:<{width}} | " + " | ".join(cells) + " |")

    for key in parts:
        row(titles[key], sigmas[key])
    row("root-sum-square", rss)
    row(titles[WHOLE[0]], sigmas[WHOLE[0]])
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset sigma of mlsa by device group")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("groups")
    copier = commands.add_parser("copy")
    copier.add_argument("group")
    copier.add_argument("folder")
    maker = commands.add_parser("table")
    maker.add_argument("--samples", type=int, required=True)
    maker.add_argument("--vcm", required=True)
    maker.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        if args.command == "groups":
            print(" ".join(group_keys()))
        elif args.command == "copy":
            print(copy(args.group, args.folder))
        else:
            levels = [float(level) for level in args.vcm.split(",")]
            print(table(args.folder, args.samples, levels))
    except (ShareError, ValueError) as error:
        print(f"offset_shares: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
