"""The flow report reader on report excerpts with known figures."""
import json
import os
import shutil
import subprocess

import pytest

from chemcap import flow_report
from chemcap.flow_report import ReportError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def power_report(liberty=os.path.join(CASES, "flow_fast_header.lib")):
    return f"liberty {liberty}\n" + case("flow_fast_power_table.rpt")


def make_run(work, slack="flow_corner_slack.rpt", drc="", drc_errors=0):
    reports = flow_report.run_folder(str(work), "reports")
    logs = flow_report.run_folder(str(work), "logs")
    os.makedirs(reports)
    os.makedirs(logs)
    shutil.copy(os.path.join(CASES, slack), os.path.join(reports, "6_corner_slack.rpt"))
    with open(os.path.join(reports, "5_route_drc.rpt"), "w") as handle:
        handle.write(drc)
    with open(os.path.join(logs, "5_2_route.json"), "w") as handle:
        json.dump({"detailedroute__route__drc_errors": drc_errors}, handle)
    with open(os.path.join(reports, "6_fast_power.rpt"), "w") as handle:
        handle.write(power_report())
    return reports, logs


# Slack

def test_corner_slacks_of_the_sequencer_run():
    slacks = flow_report.corner_slacks(case("flow_corner_slack.rpt"))
    assert slacks[("slow", "max")] == pytest.approx(8.4816, abs=1e-4)
    assert slacks[("fast", "max")] == pytest.approx(9.4118, abs=1e-4)
    assert slacks[("slow", "min")] == pytest.approx(0.4460, abs=1e-4)
    assert slacks[("fast", "min")] == pytest.approx(0.1511, abs=1e-4)


def test_worst_corner_in_both_orders():
    slacks = flow_report.corner_slacks(case("flow_corner_slack.rpt"))
    assert flow_report.worst_slack(slacks, "max") == (pytest.approx(8.4816, abs=1e-4), "slow")
    assert flow_report.worst_slack(slacks, "min") == (pytest.approx(0.1511, abs=1e-4), "fast")
    swapped = flow_report.corner_slacks(case("flow_corner_slack_swapped.rpt"))
    assert flow_report.worst_slack(swapped, "max") == (pytest.approx(-1.2184, abs=1e-4), "fast")
    assert flow_report.worst_slack(swapped, "min") == (pytest.approx(-0.0420, abs=1e-4), "slow")


def test_worst_group_in_both_orders():
    text = ("slow report_checks -path_delay max\n"
            "Group Slack\n"
            "path delay 3.0000\n"
            "clk 1.5000\n"
            "fast report_checks -path_delay max\n"
            "Group Slack\n"
            "path delay 1.5000\n"
            "clk 3.0000\n")
    slacks = flow_report.corner_slacks(text)
    assert slacks[("slow", "max")] == 1.5
    assert slacks[("fast", "max")] == 1.5


def test_missing_corner_fails():
    text = "slow report_checks -path_delay max\nclk 1.0000\n"
    slacks = flow_report.corner_slacks(text)
    with pytest.raises(ReportError, match="fast"):
        flow_report.worst_slack(slacks, "max")


@pytest.mark.parametrize("text", [
    "",
    "clk 1.0000\n",
    "slow report_checks -path_delay max\nGroup Slack\nNo paths found.\n",
    "slow report_checks -path_delay max\nclk 1,5\n",
    "slow report_checks -path_delay min\n",
    "slow report_checks -path_delay max\nclk 1.0\nslow report_checks -path_delay max\nclk 2.0\n",
])
def test_garbled_slack_report_fails(text):
    with pytest.raises(ReportError):
        flow_report.corner_slacks(text)


# Routing

def test_route_violations_counted():
    assert flow_report.route_violations(case("flow_route_drc.rpt"),
                                        {"detailedroute__route__drc_errors": 3}) == 3


def test_clean_route_needs_the_router_count():
    assert flow_report.route_violations("", {"detailedroute__route__drc_errors": 0}) == 0
    with pytest.raises(ReportError, match="no detailedroute"):
        flow_report.route_violations("", {})
    with pytest.raises(ReportError, match="counted 2"):
        flow_report.route_violations("", {"detailedroute__route__drc_errors": 2})


@pytest.mark.parametrize("text", [
    "srcs: net:a net:b\n",
    "violation type: Short\nsomething else\n",
    "Number of violations = 0\n",
])
def test_garbled_drc_report_fails(text):
    with pytest.raises(ReportError):
        flow_report.route_violations(text, {"detailedroute__route__drc_errors": 1})


# Leakage

def test_fast_leakage_from_the_total_row():
    liberty, watts = flow_report.fast_leakage(power_report("/lib/fast.lib"))
    assert liberty == "/lib/fast.lib"
    assert watts == pytest.approx(6.36589e-08, rel=1e-5)


def test_liberty_conditions():
    assert flow_report.liberty_conditions(case("flow_fast_header.lib")) == (1.32, -40.0)
    with pytest.raises(ReportError, match="nom_voltage"):
        flow_report.liberty_conditions("library (x) {\n  nom_temperature : 25;\n}\n")


@pytest.mark.parametrize("text", [
    "",
    case("flow_fast_power_table.rpt"),
    "liberty /a.lib /b.lib\n" + case("flow_fast_power_table.rpt"),
    "liberty /a.lib\n" + case("flow_fast_power_table.rpt").replace("6.36589e-08", "0.00000e+00"),
    "liberty /a.lib\n" + case("flow_fast_power_table.rpt").replace("Total ", "Sum "),
    "liberty /a.lib\n" + case("flow_fast_power_table.rpt").replace("(Watts)", "(mW)"),
    "liberty /a.lib\n" + case("flow_fast_power_table.rpt").replace("6.36589e-08", "nan"),
])
def test_garbled_power_report_fails(text):
    with pytest.raises(ReportError):
        flow_report.fast_leakage(text)


# Whole run folder

def test_figures_of_a_run(tmp_path):
    make_run(tmp_path, drc=case("flow_route_drc.rpt"), drc_errors=3)
    figures = flow_report.figures(str(tmp_path))
    assert figures["setup_slack_ns"][0] == pytest.approx(8.4816, abs=1e-4)
    assert figures["hold_slack_ns"][0] == pytest.approx(0.1511, abs=1e-4)
    assert figures["route_violations"][0] == 3
    assert figures["leakage_fast_nw"][0] == pytest.approx(63.6589, abs=1e-3)
    assert figures["leakage_fast_na"][0] == pytest.approx(48.2264, abs=1e-3)


@pytest.mark.parametrize("missing", ["6_corner_slack.rpt", "5_route_drc.rpt", "6_fast_power.rpt",
                                     "5_2_route.json"])
def test_missing_report_prints_no_figure(tmp_path, missing):
    reports, logs = make_run(tmp_path)
    os.remove(os.path.join(logs if missing.endswith(".json") else reports, missing))
    result = subprocess.run(["python3", "-m", "chemcap.flow_report", "figures", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert " = " not in result.stdout


def test_garbled_metrics_fail(tmp_path):
    _, logs = make_run(tmp_path)
    with open(os.path.join(logs, "5_2_route.json"), "w") as handle:
        handle.write("{ not json")
    with pytest.raises(ReportError):
        flow_report.figures(str(tmp_path))


def test_leakage_record(tmp_path):
    make_run(tmp_path)
    result = subprocess.run(["python3", "-m", "chemcap.flow_report", "leakage", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ", 1) for line in result.stdout.splitlines())
    assert float(lines["leakage_fast_nw"]) == pytest.approx(63.66, abs=0.01)
    assert float(lines["leakage_fast_na"]) == pytest.approx(48.23, abs=0.01)
    assert float(lines["liberty_voltage_v"]) == 1.32
    assert lines["liberty"].endswith("flow_fast_header.lib")


def test_flow_run_needs_flow_home():
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([os.path.join(ROOT, "flow", "run")], capture_output=True, text=True,
                            env=environment, timeout=60)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
