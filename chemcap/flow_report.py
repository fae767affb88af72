"""Figures of the sequencer's OpenROAD run, read from the flow's own reports."""

import json
import math
import os
import re
import sys

PLATFORM = "ihp-sg13g2"
DESIGN = "chemcap_sequencer"
VARIANT = "base"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def run_folder(work, kind):
    return os.path.join(work, kind, PLATFORM, DESIGN, VARIANT)


# Slack

SECTION = re.compile(r"^(\w+) report_checks -path_delay (max|min)$")
GROUP_ROW = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)$")


def corner_slacks(text, name="slack report"):
    """Worst slack of every section, keyed by (corner, "max" or "min")."""
    sections = {}
    current = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        match = SECTION.match(line)
        if match:
            current = (match.group(1), match.group(2))
            if current in sections:
                raise ReportError(f"{name}:{number}: {current[0]} {current[1]} reported twice")
            sections[current] = []
            continue
        if not line or set(line) <= set("=-") or current is None:
            continue
        if line.split() == ["Group", "Slack"]:
            continue
        row = GROUP_ROW.match(line)
        if not row:
            raise ReportError(f"{name}:{number}: not a slack row: {line}")
        sections[current].append(float(row.group(2)))
    if not sections:
        raise ReportError(f"{name}: no report_checks section")
    worst = {}
    for key, values in sections.items():
        if not values:
            raise ReportError(f"{name}: {key[0]} {key[1]} has no path group")
        worst[key] = min(values)
    return worst


def worst_slack(slacks, delay, corners=CORNERS):
    """The worst slack over the corners, and the corner that has it."""
    missing = [corner for corner in corners if (corner, delay) not in slacks]
    if missing:
        raise ReportError(f"no {delay} slack for the {', '.join(missing)} corner")
    corner = min(corners, key=lambda name: slacks[(name, delay)])
    return slacks[(corner, delay)], corner


# Routing

VIOLATION = re.compile(r"^violation type:\s*\S")
VIOLATION_DETAIL = re.compile(r"^(srcs:|bbox\s*=)")


def route_violations(drc_text, metrics, name="route DRC report"):
    """Violations left by the detailed router, checked against its own count."""
    count = 0
    for number, raw in enumerate(drc_text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        if VIOLATION.match(line):
            count += 1
        elif count == 0 or not VIOLATION_DETAIL.match(line):
            raise ReportError(f"{name}:{number}: not a violation entry: {line}")
    logged = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(logged, int) or isinstance(logged, bool):
        raise ReportError("the route metrics have no detailedroute__route__drc_errors count")
    if logged != count:
        raise ReportError(f"{name} lists {count} violations, the router counted {logged}")
    return count


# Leakage

def fast_leakage(text, name="power report"):
    """Liberty file and total leakage in W from a report_power table."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or not lines[0].startswith("liberty "):
        raise ReportError(f"{name}: first line does not name the Liberty file")
    liberty = lines[0].split(None, 1)[1].strip()
    if len(liberty.split()) != 1:
        raise ReportError(f"{name}: more than one Liberty file: {liberty}")
    header = next((line.split() for line in lines if line.startswith("Group")), None)
    if not header or "Leakage" not in header:
        raise ReportError(f"{name}: no Leakage column")
    if not any(line.endswith("(Watts)") for line in lines):
        raise ReportError(f"{name}: the table is not in watts")
    column = header.index("Leakage") - 1
    totals = [line.split() for line in lines if line.split()[0] == "Total"]
    if len(totals) != 1:
        raise ReportError(f"{name}: expected one Total row, found {len(totals)}")
    try:
        watts = float(totals[0][1 + column])
    except (IndexError, ValueError):
        raise ReportError(f"{name}: Total row has no leakage value") from None
    if not math.isfinite(watts) or watts <= 0:
        raise ReportError(f"{name}: leakage {watts} W is not a positive power")
    return liberty, watts


def liberty_conditions(text, name="Liberty file"):
    """Nominal voltage (V) and temperature (C) of a Liberty library."""
    values = {}
    for key in ("nom_voltage", "nom_temperature"):
        match = re.search(rf"^\s*{key}\s*:\s*(-?[\d.]+(?:[eE][-+]?\d+)?)\s*;", text, re.M)
        if not match:
            raise ReportError(f"{name}: no {key}")
        values[key] = float(match.group(1))
    if values["nom_voltage"] <= 0:
        raise ReportError(f"{name}: nominal voltage {values['nom_voltage']} V")
    return values["nom_voltage"], values["nom_temperature"]


# Run folder

def leakage_record(work):
    reports = run_folder(work, "reports")
    power_path = os.path.join(reports, "6_fast_power.rpt")
    liberty, watts = fast_leakage(read_text(power_path), power_path)
    voltage, temperature = liberty_conditions(read_text(liberty), liberty)
    return {
        "leakage_fast_nw": watts * 1e9,
        "leakage_fast_na": watts / voltage * 1e9,
        "liberty_voltage_v": voltage,
        "liberty_temperature_c": temperature,
        "liberty": liberty,
        "netlist": os.path.join(run_folder(work, "results"), "6_final.odb"),
    }


def figures(work):
    reports = run_folder(work, "reports")
    slack_path = os.path.join(reports, "6_corner_slack.rpt")
    slacks = corner_slacks(read_text(slack_path), slack_path)
    setup, setup_corner = worst_slack(slacks, "max")
    hold, hold_corner = worst_slack(slacks, "min")

    drc_path = os.path.join(reports, "5_route_drc.rpt")
    metrics_path = os.path.join(run_folder(work, "logs"), "5_2_route.json")
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path}: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{metrics_path}: not a metrics object")
    violations = route_violations(read_text(drc_path), metrics, drc_path)

    leakage = leakage_record(work)
    return {
        "setup_slack_ns": (setup, f"worst at the {setup_corner} corner"),
        "hold_slack_ns": (hold, f"worst at the {hold_corner} corner"),
        "route_violations": (violations, "after detailed routing"),
        "leakage_fast_nw": (leakage["leakage_fast_nw"],
                            f"{os.path.basename(leakage['liberty'])}"),
        "leakage_fast_na": (leakage["leakage_fast_na"],
                            f"at {leakage['liberty_voltage_v']:g} V"),
    }


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in ("figures", "leakage"):
        print("usage: python3 -m chemcap.flow_report figures|leakage WORK", file=sys.stderr)
        return 2
    command, work = arguments
    try:
        if command == "leakage":
            for key, value in leakage_record(work).items():
                print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
        else:
            for key, (value, note) in figures(work).items():
                print(f"# {key}: {note}")
                print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
