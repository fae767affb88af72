"""Symmetry of the drawn OTA from the wiring capacitance of its extraction.

Run as `python3 -m chemcap.symmetry [NETLIST]`; NETLIST defaults to $SIGNOFF_NETLIST.
LVS merges parallel devices and an AC run does not see a small imbalance, so this
reads the capacitors of the extracted subcircuit and compares the two halves.
"""

import os
import re
import sys

from chemcap.measure import MeasureError

CELL = "ota"

# matched nets, side A first
PAIRS = [
    ("FN", "FP"), ("ON", "OP"), ("GN", "GP"), ("LFN", "LFP"), ("PN", "PP"), ("XP", "XN"),
    ("CAP", "CAN"), ("AOP", "AON"), ("CBP", "CBN"), ("BOP", "BON"),
]
CLOCKS = ["SA", "RA", "SB", "SBB", "RB", "RBB", "TIE"]
INPUTS = ["XP", "XN"]
OUTPUTS = ["OP", "ON"]

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def spice_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE value")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2)]
    return value


def subcircuit_lines(path, cell=CELL):
    """The lines of one subcircuit, continuation lines joined."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = []
        elif words[0].lower() == ".ends" and inside is not None:
            return inside
        elif inside is not None:
            inside.append(line)
    raise MeasureError(f"{path} holds no complete subcircuit {cell}")


def capacitances(lines):
    """Capacitance between each pair of nets, F, keyed by the sorted upper-case pair."""
    between = {}
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise MeasureError(f"capacitor line '{line}' has no value")
        first, second = words[1].upper(), words[2].upper()
        value = spice_value(words[3])
        if value < 0:
            raise MeasureError(f"capacitor line '{line}' is negative")
        key = tuple(sorted((first, second)))
        between[key] = between.get(key, 0.0) + value
    if not between:
        raise MeasureError("the subcircuit has no capacitors, so it was not extracted with parasitics")
    return between


def coupling(between, first, second):
    return between.get(tuple(sorted((first, second))), 0.0)


def total(between, net):
    return sum(value for pair, value in between.items() if net in pair)


def figures(between):
    nets = {net for pair in between for net in pair}
    needed = {net for pair in PAIRS for net in pair} | set(CLOCKS)
    missing = sorted(net for net in needed if net not in nets)
    if missing:
        raise MeasureError(f"no capacitance on {', '.join(missing)}")

    results = {}
    for first, second in PAIRS:
        a, b = total(between, first), total(between, second)
        print(f"{first} {a * 1e15:.2f} fF, {second} {b * 1e15:.2f} fF")
        results[f"{first.lower()}_{second.lower()}_diff_ff"] = abs(a - b) * 1e15

    worst = (0.0, None, None)
    for clock in CLOCKS:
        for node in ("FN", "FP"):
            value = coupling(between, clock, node)
            if value > worst[0]:
                worst = (value, clock, node)
    if worst[1]:
        print(f"largest clock coupling: {worst[1]} onto {worst[2]}, {worst[0] * 1e15:.4f} fF")
    results["fold_clock_ff"] = worst[0] * 1e15

    input_output = 0.0
    for node in INPUTS:
        for output in OUTPUTS:
            value = coupling(between, node, output)
            print(f"{node} to {output}: {value * 1e15:.4f} fF")
            input_output = max(input_output, value)
    results["input_output_ff"] = input_output * 1e15
    return results


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m chemcap.symmetry [NETLIST]", file=sys.stderr)
        return 2
    path = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("chemcap.symmetry: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        results = figures(capacitances(subcircuit_lines(path)))
    except MeasureError as error:
        print(f"chemcap.symmetry: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
