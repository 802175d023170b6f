# ============================================================================
# net_wiring.py  Wiring capacitance of each net of an extracted netlist
# ============================================================================
import argparse
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6, "k": 1e3, "": 1.0}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?f?$", re.I)


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def wiring(path):
    """Sum of the capacitors on each net, and of all capacitors, in fF."""
    with open(path) as netlist:
        text = netlist.read()
    if not re.search(r"^\.subckt\s", text, re.M | re.I):
        raise ValueError(f"{path}: no .subckt")
    nets, total = {}, 0.0
    for number, line in enumerate(text.replace("\n+", " ").splitlines(), 1):
        if not line or line[0] not in "Cc":
            continue
        words = line.split()
        if len(words) < 4:
            raise ValueError(f"{path}: capacitor line {number} has no value: {line}")
        value = farads(words[3]) * 1e15
        for net in sorted({words[1], words[2]}):
            nets[net] = nets.get(net, 0.0) + value
        total += value
    if not nets:
        raise ValueError(f"{path}: no capacitor, so no wiring was extracted")
    return nets, total


def main(argv):
    parser = argparse.ArgumentParser(description="Wiring of each net of an extracted netlist")
    parser.add_argument("netlist", nargs="?", default="build/extracted/mlsa.spice")
    options = parser.parse_args(argv)
    try:
        nets, total = wiring(options.netlist)
    except (OSError, ValueError) as error:
        print(f"net_wiring: {error}", file=sys.stderr)
        return 1
    for net, value in sorted(nets.items(), key=lambda item: -item[1]):
        print(f"wiring {net:16s} = {value:7.2f} fF")
    print(f"total = {total:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
