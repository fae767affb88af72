import os

import pytest

from chemcap import core_time
from chemcap.measure import MeasureError


def run(folder, name, start, end):
    folder.mkdir(parents=True, exist_ok=True)
    command, log = folder / f"{name}.log.cmd", folder / f"{name}.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_sums_every_run(tmp_path):
    run(tmp_path / "spec" / "steps" / "tt", "run", 1000, 1300)
    run(tmp_path / "spec" / "steps" / "tt", "post", 1300, 1302)
    run(tmp_path / "faults" / "noise", "run", 2000, 2120)
    runs = core_time.run_seconds(str(tmp_path))
    assert sum(seconds for _, seconds in runs) == pytest.approx(422)
    assert len(runs) == 3


def test_main_prints_minutes(tmp_path, capsys):
    run(tmp_path / "a", "run", 0, 600)
    run(tmp_path / "b", "run", 0, 300)
    assert core_time.main(["core_time", str(tmp_path / "a"), str(tmp_path / "b")]) == 0
    out = capsys.readouterr().out
    assert "a: 10.0 core-minutes in 1 runs" in out
    assert "core time: 15.0 core-minutes" in out


def test_missing_log_fails(tmp_path):
    run(tmp_path, "run", 0, 10)
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasureError, match="never wrote its log"):
        core_time.run_seconds(str(tmp_path))


def test_log_before_command_fails(tmp_path):
    run(tmp_path, "run", 100, 50)
    with pytest.raises(MeasureError, match="older than"):
        core_time.run_seconds(str(tmp_path))


def test_folder_without_runs_fails(tmp_path):
    assert core_time.main(["core_time", str(tmp_path)]) == 1
    assert core_time.main(["core_time", str(tmp_path / "absent")]) == 1
