import importlib.util
import os
import shutil
import subprocess

import numpy as np
import pytest

from chemcap import measure, post
from chemcap.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "datasheet_run")
CORNERS = ("tt", "slow_cold", "fast_hot")
VDDD = 1.2
PERIOD = 10e-6

spec = importlib.util.spec_from_file_location("plots", os.path.join(ROOT, "doc", "plots.py"))
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


# stand-in waveforms

def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def conversions(values, first_sample, points_per_period=400):
    """Held output, VALID and TRK of back-to-back conversions sampled at first_sample + k * PERIOD."""
    end = first_sample + len(values) * PERIOD
    time = np.linspace(0, end, int(end / PERIOD * points_per_period))
    vout, valid, trk = (np.zeros_like(time) for _ in range(3))
    for k, value in enumerate(values):
        sample = first_sample + k * PERIOD
        vout[(time >= sample) & (time < sample + PERIOD - 1.25e-6)] = value
        valid[(time >= sample + 0.5e-6) & (time < sample + PERIOD - 1.5e-6)] = VDDD
        trk[(time >= sample - 1.25e-6) & (time < sample)] = VDDD
    return time, vout, valid, trk


def write_steps(folder, gain):
    time, vout, valid, trk = conversions([gain * step for step in post.STEPS_FF], 4.6e-6)
    write_columns(os.path.join(folder, "steps.dat"), {
        "time": time, "vout": vout, "valid": valid, "trk": trk, "vdda": np.full_like(time, 1.2),
        "vddd": np.full_like(time, VDDD), "ivdda": np.full_like(time, 100e-6)})


def write_wake(folder, value, release=21e-6):
    time, vout, valid, trk = conversions([value, value, value], release + 4.4e-6)
    pd = np.where(((time > 6e-6) & (time < release)) | (time < 0.2e-6), VDDD, 0.0)
    write_columns(os.path.join(folder, "wake.dat"), {
        "time": time, "vout": vout, "valid": valid, "trk": trk, "pd": pd,
        "vddd": np.full_like(time, VDDD), "ivdda": np.where(pd > 0, 5e-9, 100e-6)})


def write_cells(folder, extracted=True):
    os.makedirs(folder, exist_ok=True)
    note = "* ota, extracted by Magic\n" if extracted else "* ota\n"
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(note + ".subckt ota VDDA VSSA\n.ends\n")


@pytest.fixture
def build(tmp_path):
    """The stand-in records and values of tests/cases, with waveforms made here."""
    folder = tmp_path / "build"
    shutil.copytree(CASE, folder)
    spec_folder = folder / "signoff" / "chemcap" / "spec"
    for corner, gain in zip(CORNERS, (9.7e-3, 9.2e-3, 10.3e-3)):
        write_steps(spec_folder / "steps" / corner, gain)
        write_cells(spec_folder / "steps" / corner)
        write_wake(spec_folder / "wake" / corner, 25 * gain)
        write_cells(spec_folder / "wake" / corner)
        for sample in (1, 2, 3):
            write_cells(spec_folder / "psrr" / f"{corner}_sample_{sample}")
        write_cells(spec_folder / "noise" / f"{corner}_temp_85")
    return folder


# whole script

def test_draws_every_plot_under_300_kb(build, tmp_path):
    out = tmp_path / "png"
    assert plots.main([str(build), "--out", str(out)]) == 0
    assert sorted(os.listdir(out)) == sorted(f"{name}.png" for name in plots.PLOTS)
    for name in plots.PLOTS:
        path = out / f"{name}.png"
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 10e3 < path.stat().st_size < 300 * 1024


@pytest.mark.parametrize("name", ["records/slow_cold/transfer.csv", "records/fast_hot/psrr.csv",
                                  "records/tt/noise_budget.csv",
                                  "signoff/chemcap/spec/values.csv",
                                  "signoff/chemcap/spec/wake/fast_hot/wake.dat",
                                  "signoff/chemcap/spec/steps/tt/steps.dat"])
def test_missing_file_fails(build, tmp_path, capsys, name):
    os.remove(build / name)
    out = tmp_path / "png"
    assert plots.main([str(build), "--out", str(out)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not out.exists()


def test_missing_corner_fails(build, tmp_path, capsys):
    shutil.rmtree(build / "records" / "fast_hot")
    assert plots.main([str(build), "--out", str(tmp_path / "png")]) == 1
    assert "fast_hot" in capsys.readouterr().err


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("name, old, new, message", [
    ("records/tt/transfer.csv", "-25.00,", "-25.00,fast", "not a number"),
    ("records/tt/psrr.csv", "freq_hz,psrr_db", "freq_hz;psrr_db", "header"),
    ("records/slow_cold/noise_budget.csv", "az_frozen", "frozen", "terms"),
    ("records/fast_hot/transfer.csv", "corner fast_hot", "corner tt", "names corner fast_hot"),
    ("signoff/chemcap/spec/values.csv", "psrr,fast_hot sample 2,56.0", "psrr,fast_hot sample 2,nan",
     "not finite"),
    ("signoff/chemcap/spec/wake/tt/wake.dat", "time", "time vout", "fields"),
])
def test_garbled_file_fails(build, tmp_path, capsys, name, old, new, message):
    garble(build / name, old, new)
    assert plots.main([str(build), "--out", str(tmp_path / "png")]) == 1
    assert message in capsys.readouterr().err


def test_only_reads_what_it_draws(build, tmp_path):
    shutil.rmtree(build / "records")
    out = tmp_path / "png"
    assert plots.main([str(build), "--out", str(out), "--only", "wakeup"]) == 0
    assert sorted(os.listdir(out)) == ["wakeup.png"]


def test_make_datasheet_without_a_run_fails(tmp_path):
    result = subprocess.run(["make", "-s", "-C", ROOT, "datasheet", f"BUILD={tmp_path / 'absent'}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "run make signoff" in result.stderr


# readers and figures

def test_line_residuals_of_a_bow():
    delta = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    bow = 0.01
    residuals = plots.line_residuals(delta, 9.6e-3 * (delta + bow * delta ** 2))
    assert residuals == pytest.approx(bow * np.array([2, -1, -2, -1, 2]), abs=1e-12)


def test_line_residuals_agree_with_the_staircase():
    delta = np.array(post.STEPS_FF)
    readings = 10e-3 * delta + 1e-3 * np.array([0.1, -0.3, 0.2, 0.4, -0.2, 0.0])
    residuals = plots.line_residuals(delta, readings)
    assert np.max(np.abs(residuals)) == pytest.approx(measure.staircase(delta, readings)["fit_error_ff"])


def test_line_residuals_wrong_sign_fails():
    with pytest.raises(MeasureError, match="wrong sign"):
        plots.line_residuals([-25, 0, 25], [0.25, 0.0, -0.25])


def test_staircase_readings(tmp_path):
    write_steps(tmp_path, 9.6e-3)
    delta, readings, residuals = plots.staircase_readings(str(tmp_path))
    assert list(delta) == post.STEPS_FF
    assert readings == pytest.approx(9.6e-3 * delta, abs=1e-6)
    assert residuals == pytest.approx(0, abs=1e-3)


def test_release_time(tmp_path):
    write_wake(tmp_path, 0.25, release=18e-6)
    data = post.load(str(tmp_path), "wake.dat")
    assert post.power_down_interval(data)[1] == pytest.approx(18e-6, abs=0.1e-6)


@pytest.mark.parametrize("samples", [(58.0, 52.5, 61.0), (61.0, 58.0, 52.5)])
def test_psrr_worst_is_the_lowest_sample(tmp_path, samples):
    path = tmp_path / "values.csv"
    lines = ["row,where,value,unit,netlist"]
    lines += [f"psrr,{corner} sample {k},{value + shift},dB,schematic"
              for corner, shift in (("tt", 0), ("fast_hot", -3)) for k, value in enumerate(samples, 1)]
    path.write_text("\n".join(lines) + "\n")
    _, rows = plots.read_table(str(path), ("row", "where", "value", "unit", "netlist"))
    figures = plots.corner_figures((str(path), rows), "psrr", ("tt", "fast_hot"))
    assert plots.worst_by_corner(figures) == {"tt": 52.5, "fast_hot": 49.5}


def test_values_missing_corner_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnoise,tt temp=85,0.18,fF,schematic\n")
    _, rows = plots.read_table(str(path), ("row", "where", "value", "unit", "netlist"))
    with pytest.raises(MeasureError, match="no figure at slow_cold"):
        plots.corner_figures((str(path), rows), "noise", ("tt", "slow_cold"))


def test_record_reads_numbers(tmp_path):
    folder = tmp_path / "records" / "tt"
    folder.mkdir(parents=True)
    (folder / "psrr.csv").write_text("# model, corner tt\nfreq_hz,psrr_db\n1e4,70.5\n1e6,60.25\n")
    record = plots.read_record(str(tmp_path), "tt", "psrr.csv", ("freq_hz", "psrr_db"))
    assert list(record["freq_hz"]) == [1e4, 1e6]
    assert list(record["psrr_db"]) == [70.5, 60.25]


def test_record_without_rows_fails(tmp_path):
    folder = tmp_path / "records" / "tt"
    folder.mkdir(parents=True)
    (folder / "psrr.csv").write_text("# model, corner tt\nfreq_hz,psrr_db\n")
    with pytest.raises(MeasureError, match="no rows"):
        plots.read_record(str(tmp_path), "tt", "psrr.csv", ("freq_hz", "psrr_db"))


def test_netlist_of_runs(tmp_path):
    write_cells(tmp_path / "a")
    write_cells(tmp_path / "b")
    write_cells(tmp_path / "c", extracted=False)
    assert plots.netlist_of([str(tmp_path / "a"), str(tmp_path / "b")]) == "extracted OTA"
    assert plots.netlist_of([str(tmp_path / "c")]) == "schematic"
    with pytest.raises(MeasureError, match="mix"):
        plots.netlist_of([str(tmp_path / "a"), str(tmp_path / "c")])


def test_limits_come_from_the_locked_rows():
    corners, rows = plots.read_limits()
    assert corners == list(CORNERS)
    assert plots.bound(rows, "psrr", "min") == 45
    assert plots.bound(rows, "noise", "max") == 0.2
