"""Magic's flat extraction of a drawn block, with its parallel fingers merged.

Magic writes every finger of a transistor as a device of its own, so the extracted OTA
has 223 transistors where its schematic has 48, and every channel bench spends most of
its time evaluating them. Fingers in parallel (same model, length, gate, bulk and
source/drain pair) are one multi-finger device of the kit's model: widths, finger counts
and junction areas and perimeters add, each drain side kept with its own net. Devices
and MIM units whose terminals all sit on one net carry no charge and are left out, and
parallel wiring capacitors add. Everything else (MIM units, resistors, the wiring
capacitance to every net) is written as Magic gave it.

    python3 -m chemcap.reduce MAGIC.spice REDUCED.spice
"""

import collections
import sys

from chemcap.measure import MeasureError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
MIM_MODELS = ("cap_cmim",)
SUMMED = ("w", "ad", "as", "pd", "ps")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    """A SPICE number with its scale letter ('2.25u', '0.13186n', '1.1538e-16')."""
    value = text.strip().lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k"):
        if value.endswith(suffix):
            try:
                return float(value[: -len(suffix)]) * UNITS[suffix]
            except ValueError:
                break
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"'{text}' is not a number") from None


def joined_lines(text):
    """Netlist lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MeasureError("the netlist starts with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_device(line):
    """(name, nets, model, params) of an X line; params keep the written order."""
    words = line.split()
    params = collections.OrderedDict()
    position = len(words)
    for index, word in enumerate(words):
        if "=" in word:
            position = index
            break
    for word in words[position:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise MeasureError(f"cannot read '{word}' in '{line[:120]}'")
        params[key.lower()] = value
    if position < 3:
        raise MeasureError(f"a device line has no model: '{line[:120]}'")
    return words[0], words[1:position - 1], words[position - 1], params


def merge_mos(devices):
    """One device line for fingers in parallel: [(name, [d, g, s, b], model, params)]."""
    name, nets, model, first = devices[0]
    drain, gate, source, bulk = nets
    total = dict.fromkeys(SUMMED, 0.0)
    fingers = 0
    for _, (d, _, s, _), _, params in devices:
        missing = [key for key in SUMMED if key not in params]
        if missing:
            raise MeasureError(f"transistor {name} has no {', '.join(missing)}")
        flipped = d != drain
        total["w"] += number(params["w"])
        total["ad"] += number(params["as" if flipped else "ad"])
        total["as"] += number(params["ad" if flipped else "as"])
        total["pd"] += number(params["ps" if flipped else "pd"])
        total["ps"] += number(params["pd" if flipped else "ps"])
        fingers += int(round(number(params.get("ng", "1"))))
    params = collections.OrderedDict(first)
    for key in SUMMED:
        params[key] = f"{total[key]:.6g}"
    params["ng"] = str(fingers)
    words = [name, drain, gate, source, bulk, model] + [f"{key}={value}" for key, value in params.items()]
    return " ".join(words)


def mos_key(nets, model, params):
    drain, gate, source, bulk = nets
    others = tuple(sorted((key, value) for key, value in params.items()
                          if key not in SUMMED and key != "ng"))
    return (model, gate, bulk, tuple(sorted((drain, source))), others)


def reduce(text):
    """The reduced netlist and a one-line account of what was merged."""
    lines = joined_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MeasureError("no .subckt in the extracted netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise MeasureError("the extracted netlist has no .ends")
    kept = []
    groups = collections.OrderedDict()
    capacitors = collections.OrderedDict()
    counts = collections.Counter()
    for line in lines:
        head = line.split()[0].lower() if line.split() else ""
        if head.startswith("x"):
            name, nets, model, params = parse_device(line)
            if model in MOS_MODELS:
                if len(nets) != 4:
                    raise MeasureError(f"transistor {name} has {len(nets)} nets")
                counts["mos"] += 1
                if len(set(nets)) == 1:
                    counts["mos shorted"] += 1
                    continue
                key = mos_key(nets, model, params)
                if key not in groups:
                    groups[key] = []
                    kept.append(("mos", key))
                groups[key].append((name, nets, model, params))
                continue
            if model in MIM_MODELS and len(nets) == 2 and nets[0] == nets[1]:
                counts["mim shorted"] += 1
                continue
            kept.append(("line", line))
        elif head.startswith("c") and len(line.split()) >= 4:
            name, plus, minus, value = line.split()[:4]
            counts["c"] += 1
            if plus == minus:
                continue
            pair = tuple(sorted((plus, minus)))
            if pair not in capacitors:
                capacitors[pair] = [name, 0.0]
                kept.append(("c", pair))
            capacitors[pair][1] += number(value)
        else:
            kept.append(("line", line))
    written = []
    for kind, item in kept:
        if kind == "mos":
            written.append(merge_mos(groups[item]))
        elif kind == "c":
            name, value = capacitors[item]
            written.append(f"{name} {item[0]} {item[1]} {value:.6g}")
        else:
            written.append(item)
    account = (f"{counts['mos']} transistors as {len(groups)} "
               f"({counts['mos shorted']} shorted left out), {counts['mim shorted']} shorted MIM units "
               f"left out, {counts['c']} wiring capacitors as {len(capacitors)}")
    return "\n".join(written) + "\n", account


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m chemcap.reduce MAGIC.spice REDUCED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        reduced, account = reduce(text)
    except (OSError, MeasureError) as error:
        print(f"chemcap.reduce: {error}", file=sys.stderr)
        return 1
    header = (f"* Generated by python3 -m chemcap.reduce from {argv[1]}: {account}\n")
    with open(argv[2], "w") as handle:
        handle.write(header + reduced)
    print(f"{argv[2]}: {account}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
