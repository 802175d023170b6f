#!/usr/bin/env python3
# ============================================================================
# channel_flags.py  Flags of every search from a channel bench run
# ============================================================================
"""Print the flag of every search of the channel bench, level by level.

    channel_flags.py SIM_LOG RUN_FOLDER CORNER LEVEL...

SIM_LOG is what `signoff sim` printed, RUN_FOLDER its spec/channel folder.
The exit status is 0 only when every level ran without a fault and every
flag is the expected one, whatever the bench's other rows gave.
"""

import re
import sys
from pathlib import Path

SEARCH = re.compile(r"^search (\d+): flag (-?\d+), expected ([01]) \(MATCH at (\S+) V\)$")
ERRORS = re.compile(r"^flag_errors = (\S+)$")
COUNT = re.compile(r"^\.csparam\s+n_search\s*=\s*(\d+)\s*$", re.M)
# a run's line in signoff's output holds its figures, or else its fault
FIGURES = re.compile(r"^[A-Za-z_]\w*=")


class FlagError(ValueError):
    pass


def run_summary(sim_log, corner, level):
    """Signoff's one-line summary of the run at this level."""
    label = f"channel {corner} vpre={level}: "
    lines = [line[len(label):] for line in sim_log.splitlines() if line.startswith(label)]
    if len(lines) != 1:
        raise FlagError(f"vpre {level}: signoff printed {len(lines)} summaries of the run, not one")
    if not FIGURES.match(lines[0]):
        raise FlagError(f"vpre {level}: the run failed: {lines[0]}")
    return lines[0]


def read_flags(folder):
    """The search lines of one run, checked against its own schedule."""
    log = folder / "run.log"
    deck = folder / "run.sp"
    if not log.is_file() or not deck.is_file():
        raise FlagError(f"{folder}: no run.log or run.sp")
    count = COUNT.findall(deck.read_text())
    if len(count) != 1:
        raise FlagError(f"{deck}: no single n_search")
    expected_count = int(count[0])
    searches, errors = [], []
    for line in log.read_text().splitlines():
        line = line.strip()
        if line.startswith("search ") and ": flag " in line:
            match = SEARCH.match(line)
            if not match:
                raise FlagError(f"{log}: unreadable flag line {line!r}")
            searches.append((int(match[1]), int(match[2]), int(match[3]), line))
        elif match := ERRORS.match(line):
            errors.append(match[1])
    numbers = [number for number, _, _, _ in searches]
    if numbers != list(range(1, expected_count + 1)):
        raise FlagError(f"{log}: searches {numbers}, expected 1 to {expected_count}")
    if len(errors) != 1:
        raise FlagError(f"{log}: {len(errors)} flag_errors lines, expected one")
    return searches, errors[0]


def check(sim_log, run_folder, corner, levels):
    """Print every flag; return the reasons why a level is wrong."""
    problems = []
    for level in levels:
        print(f"== vpre {level}")
        try:
            run_summary(sim_log, corner, level)
            folder = Path(run_folder) / re.sub(r"[^\w.+-]", "_", f"{corner} vpre={level}")
            searches, errors = read_flags(folder)
        except FlagError as error:
            problems.append(str(error))
            continue
        wrong = 0
        for _, got, expected, line in searches:
            print(line)
            wrong += got != expected
        if wrong or errors != "0":
            problems.append(f"vpre {level}: {wrong} wrong flags (the bench counts {errors})")
    return problems


def main(argv):
    if len(argv) < 5:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    sim_log, run_folder, corner, levels = argv[1], argv[2], argv[3], argv[4:]
    try:
        text = Path(sim_log).read_text()
    except OSError as error:
        print(f"channel_flags: {error}", file=sys.stderr)
        return 1
    problems = check(text, run_folder, corner, levels)
    for problem in problems:
        print(f"channel_flags: {problem}", file=sys.stderr)
    if not problems:
        print(f"every flag right at vpre {', '.join(levels)}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
