#!/usr/bin/env python3
# ============================================================================
# gen_channel_stimulus.py  Channel bench stimulus from the test cases
# ============================================================================
"""Type out the channel bench's PWL sources from tests/cases.

The stored word and the searches are read from readable text files, the
expected flag of every search is derived again and compared with the one
written in the case file, and the PWL sources of the write data, WL, KEY,
MASK, sdly, VPRE and REF are written as an ngspice include file.

    gen_channel_stimulus.py WORD KEYS OUT
"""

import sys

# ----------------------------------------------------------------------------
# Timing of the bench (ns)
# ----------------------------------------------------------------------------
WIDTH          = 16
SEARCH_NS      = 4.0
EDGE_NS        = 0.05
RAMP_NS        = 1.0      # supplies 0 V to vdd
WRITE_DATA_NS  = 1.5      # write data take the stored word
WL_RISE_NS     = 2.5
WL_FALL_NS     = 4.5
RESET_NS       = 6.25     # rst_n released a quarter period after an edge
# First rising edge of a search: the synchronised reset opens the clock gate
# two edges after release, and the first search starts on the edge after.
FIRST_SEARCH_NS = 9.0
# KEY, MASK and sdly of search k change 3.25 ns into search k-1, inside the
# key_request window (2.0 to 4.0 ns). An early launch comes 50 ps after
# key_request rises, while the flag of search k-1 is still being sensed.
KEY_LEAD_NS    = 0.75
EARLY_LEAD_NS  = 1.95
# VPRE and REF step in the reset phase (0 to 0.5 ns) of the first vpre search.
STEP_NS        = 0.1


class CaseError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------------
def _lines(text):
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if line:
            yield number, line


def _trits(text, where):
    trits = text.upper()
    if len(trits) != WIDTH or set(trits) - set("01X"):
        raise CaseError(f"{where}: expected {WIDTH} trits of 0, 1, X, got {text!r}")
    return trits


def parse_word(text):
    rows = list(_lines(text))
    if len(rows) != 1:
        raise CaseError(f"stored word: expected one line, got {len(rows)}")
    number, line = rows[0]
    return _trits("".join(line.split()), f"stored word line {number}")


def parse_keys(text):
    searches = []
    for number, line in _lines(text):
        fields = line.split()
        where = f"keys line {number}"
        if len(fields) < 6:
            raise CaseError(f"{where}: expected name, key, sdly, level, launch, flag")
        name, *key_groups, sdly, level, launch, flag = fields
        key = _trits("".join(key_groups), where)
        if sdly not in ("0", "1", "2", "3"):
            raise CaseError(f"{where}: sdly must be 0 to 3, got {sdly!r}")
        if level not in ("vpre", "other"):
            raise CaseError(f"{where}: level must be vpre or other, got {level!r}")
        if launch not in ("normal", "early"):
            raise CaseError(f"{where}: launch must be normal or early, got {launch!r}")
        if flag not in ("0", "1"):
            raise CaseError(f"{where}: flag must be 0 or 1, got {flag!r}")
        searches.append({"name": name, "key": key, "sdly": int(sdly),
                         "level": level, "launch": launch, "flag": int(flag)})
    if not searches:
        raise CaseError("keys: no search")
    if searches[0]["launch"] != "normal":
        raise CaseError("keys: the first search is set up in reset, so its launch is normal")
    if searches[0]["level"] != "other" or any(s["level"] == "other" for s in searches[1:]):
        raise CaseError("keys: only the first search runs at the other level")
    return searches


def match(word, key):
    """NOR-type TCAM compare: a trit misses only where both are set and differ."""
    return int(all(k == "X" or w == "X" or k == w for w, k in zip(word, key)))


def check_flags(word, searches):
    for search in searches:
        derived = match(word, search["key"])
        if derived != search["flag"]:
            raise CaseError(f"search {search['name']}: the case file says flag "
                            f"{search['flag']}, the stored word gives {derived}")


# ----------------------------------------------------------------------------
# Bit and key encodings
# ----------------------------------------------------------------------------
def stored_bits(trit):
    """(D0, D1) of a stored trit: 0 is D0=1 D1=0, 1 is D0=0 D1=1, X is 0 0."""
    return {"0": (1, 0), "1": (0, 1), "X": (0, 0)}[trit]


def key_bits(trit):
    """(KEY, MASK) of a search trit."""
    return {"0": (0, 0), "1": (1, 0), "X": (0, 1)}[trit]


# ----------------------------------------------------------------------------
# PWL writers
# ----------------------------------------------------------------------------
def _fmt(time_ns):
    return f"{time_ns:.3f}n"


def pwl(levels, start):
    """PWL points from (time_ns, level) changes; level is an expression string."""
    points = [f"0 {start}"]
    current = start
    for time_ns, level in levels:
        if level == current:
            continue
        points.append(f"{_fmt(time_ns)} {current}")
        points.append(f"{_fmt(time_ns + EDGE_NS)} {level}")
        current = level
    return "pwl(" + " ".join(points) + ")"


def search_start(index):
    return FIRST_SEARCH_NS + SEARCH_NS * index


def key_change(index, launch="normal"):
    """When the inputs of search `index` (0-based) are applied."""
    lead = EARLY_LEAD_NS if launch == "early" else KEY_LEAD_NS
    return search_start(index) - lead


def steady_misses(searches):
    """Last two searches of the first run of three or more all-miss searches."""
    run = []
    for k, search in enumerate(searches):
        if search["name"].startswith("all_miss"):
            run.append(k)
            continue
        if len(run) >= 3:
            break
        run = []
    if len(run) < 3:
        raise CaseError("keys: the search current needs three all-miss searches in a row")
    return run[-2], run[-1]


def logic(bit):
    return "{vdd}" if bit else "0"


def generate(word, searches):
    out = []
    add = out.append
    add("* Generated by benches/gen_channel_stimulus.py from tests/cases/stored_word.txt")
    add("* and tests/cases/keys.txt. Do not edit: run make to remake it.")
    add("")

    add("* Stored word through the write data and WL (1 kohm, 50 ps edges)")
    add(f"VWL  wl_s 0 pwl(0 0 {_fmt(WL_RISE_NS)} 0 {_fmt(WL_RISE_NS + EDGE_NS)} {{vdd}} "
        f"{_fmt(WL_FALL_NS)} {{vdd}} {_fmt(WL_FALL_NS + EDGE_NS)} 0)")
    add("RWL  wl_s wl 1k")
    for cell, trit in enumerate(word):
        d0, d1 = stored_bits(trit)
        for name, bit in (("d0", d0), ("d1", d1)):
            node = f"{name}_{cell}"
            add(f"V{node} {node}_s 0 {pwl([(WRITE_DATA_NS, logic(bit))], '0')}")
            add(f"R{node} {node}_s {node} 1k")
    add("")

    add("* KEY and MASK of each search (1 kohm, 50 ps edges)")
    for cell in range(WIDTH):
        for name, pick in (("key", 0), ("mask", 1)):
            changes = [(key_change(k, s["launch"]), logic(key_bits(s["key"][cell])[pick]))
                       for k, s in enumerate(searches) if k > 0]
            start = logic(key_bits(searches[0]["key"][cell])[pick])
            node = f"{name}_{cell}"
            add(f"V{node} {node}_s 0 {pwl(changes, start)}")
            add(f"R{node} {node}_s {node} 1k")
    add("")

    add("* sdly of each search, into the sequencer's input bridge")
    for bit in (0, 1):
        changes = [(key_change(k, s["launch"]), logic((s["sdly"] >> bit) & 1))
                   for k, s in enumerate(searches) if k > 0]
        start = logic((searches[0]["sdly"] >> bit) & 1)
        add(f"Vsdly{bit} sdly{bit} 0 {pwl(changes, start)}")
    add("")

    add("* VPRE (100 ohm) and REF (1 kohm): the other mode's level, then vpre")
    step = search_start(1) + STEP_NS
    add(f"VVPRE vpre_s 0 {pwl([(step, '{vpre}')], '{1.2-vpre}')}")
    add("RVPRE vpre_s vpre 100")
    add(f"VREF ref_s 0 {pwl([(step, '{vpre/2}')], '{(1.2-vpre)/2}')}")
    add("RREF ref_s ref 1k")
    add("")

    add("* Schedule and expected flags, for the .control section")
    expected = sum(s["flag"] << k for k, s in enumerate(searches))
    early = sum(1 << k for k, s in enumerate(searches) if s["launch"] == "early")
    miss_first, miss_last = steady_misses(searches)
    add(f".csparam n_search     = {len(searches)}")
    add(f".csparam expect_bits  = {expected}")
    add(f".csparam early_bits   = {early}")
    add(f".csparam t_first      = {FIRST_SEARCH_NS}e-9")
    add(f".csparam t_search     = {SEARCH_NS}e-9")
    add(f".csparam key_lead     = {KEY_LEAD_NS}e-9")
    add(f".csparam early_lead   = {EARLY_LEAD_NS}e-9")
    add(f".csparam miss_from    = {search_start(miss_first)}e-9")
    add(f".csparam miss_to      = {search_start(miss_last) + SEARCH_NS}e-9")
    add(f".param   t_stop       = {search_start(len(searches)) + 1.5}n")
    add("")
    add("* Searches")
    for k, s in enumerate(searches):
        add(f"*   {k + 1:2d} {s['name']:<16s} {s['key']}  sdly {s['sdly']}  "
            f"{s['level']:<5s} {s['launch']:<6s} flag {s['flag']}  from {_fmt(search_start(k))}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 4:
        sys.stderr.write(__doc__)
        return 2
    try:
        with open(argv[1]) as handle:
            word = parse_word(handle.read())
        with open(argv[2]) as handle:
            searches = parse_keys(handle.read())
        check_flags(word, searches)
        text = generate(word, searches)
    except (OSError, CaseError) as error:
        sys.stderr.write(f"gen_channel_stimulus: {error}\n")
        return 1
    with open(argv[3], "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
