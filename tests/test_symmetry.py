import os

import pytest

from chemcap import symmetry
from chemcap.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases", "symmetry")


def run(name):
    path = os.path.join(CASES, name)
    return symmetry.figures(symmetry.capacitances(symmetry.subcircuit_lines(path)))


def test_balanced_extraction():
    figures = run("balanced.spice")
    assert figures["fn_fp_diff_ff"] == pytest.approx(0.02, abs=1e-6)
    assert figures["fold_clock_ff"] == pytest.approx(0.02, abs=1e-6)
    assert figures["input_output_ff"] == pytest.approx(0.3, abs=1e-6)
    assert figures["xp_xn_diff_ff"] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("name, clock", [("fn_heavy.spice", 0.5), ("fp_heavy.spice", 0.25)])
def test_imbalance_either_way(name, clock):
    figures = run(name)
    # 3 fF to VDDA on one side, and the clock's own coupling on the same side
    assert figures["fn_fp_diff_ff"] == pytest.approx(3 + clock, abs=1e-6)
    assert figures["fold_clock_ff"] == pytest.approx(clock, abs=1e-6)
    assert figures["input_output_ff"] == 0


@pytest.mark.parametrize("text, value", [("2.5f", 2.5e-15), ("1e-15", 1e-15), ("3.1p", 3.1e-12),
                                         ("4fF", 4e-15), ("1meg", 1e6)])
def test_spice_values(text, value):
    assert symmetry.spice_value(text) == pytest.approx(value)


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="not a SPICE value"):
        run("garbled.spice")


def test_netlist_without_capacitors_fails():
    with pytest.raises(MeasureError, match="no capacitors"):
        run("no_capacitors.spice")


def test_missing_net_fails(tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text(".subckt ota FN FP\nC1 FN VSSA 1f\nC2 FP VSSA 1f\n.ends ota\n")
    with pytest.raises(MeasureError, match="no capacitance on"):
        symmetry.figures(symmetry.capacitances(symmetry.subcircuit_lines(str(path))))


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt bias A B\nC1 A B 1f\n.ends bias\n")
    with pytest.raises(MeasureError, match="no complete subcircuit ota"):
        symmetry.subcircuit_lines(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        symmetry.subcircuit_lines(str(tmp_path / "absent.spice"))


def test_main_fails_without_netlist(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert symmetry.main(["symmetry"]) == 2


def test_main_prints_figures(capsys):
    assert symmetry.main(["symmetry", os.path.join(CASES, "fn_heavy.spice")]) == 0
    assert "fn_fp_diff_ff = 3.5" in capsys.readouterr().out
