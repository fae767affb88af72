"""Make targets refuse a missing or wrong argument with a clear message."""
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def make(*arguments):
    return subprocess.run(["make", "-s", "-C", ROOT, *arguments],
                          capture_output=True, text=True, timeout=120)


def test_sim_needs_a_bench():
    result = make("sim")
    assert result.returncode != 0
    assert "say which bench" in result.stderr


def test_sim_rejects_unknown_bench():
    result = make("sim", "BENCH=nosuch")
    assert result.returncode != 0
    assert "unknown bench 'nosuch'" in result.stderr


def test_sim_rejects_unknown_corner():
    result = make("sim", "BENCH=steps", "CORNER=nocorner")
    assert result.returncode != 0
    assert "unknown corner 'nocorner'" in result.stderr


def test_unknown_target_fails():
    result = make("nosuch")
    assert result.returncode != 0
    assert "no target or file 'nosuch'" in result.stderr


def test_post_rejects_missing_folder(tmp_path):
    result = subprocess.run(["python3", "-m", "chemcap.post", "steps", str(tmp_path / "absent")],
                            capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_plain_make_lists_the_targets():
    result = make()
    assert result.returncode == 0
    for target in ("rtl", "gds", "layout", "test", "sim", "signoff", "datasheet"):
        assert f"  {target} " in result.stdout


def test_folder_name_is_no_target():
    result = make("doc")
    assert result.returncode != 0
    assert "'doc' is a folder" in result.stderr


def test_tests_runs_the_tests():
    result = make("-n", "tests")
    assert result.returncode == 0
    assert "pytest" in result.stdout


def test_sim_lists_benches_only():
    result = make("sim")
    benches = result.stderr.split("(benches: ")[1]
    assert "steps" in benches
    assert " ota " not in f" {benches.rstrip(')').strip()} ".replace(")", " ")


def test_sim_names_the_missing_layout(tmp_path):
    result = make("sim", "BENCH=steps", f"BUILD={tmp_path}")
    assert result.returncode != 0
    assert "run make layout first" in result.stderr


def test_datasheet_names_the_missing_run(tmp_path):
    result = make("datasheet", f"BUILD={tmp_path}")
    assert result.returncode != 0
    assert "run make signoff" in result.stderr


def test_sim_names_the_missing_reduced_netlist(tmp_path):
    (tmp_path / "layout").mkdir()
    for cell in ("ota", "swnet", "tnh"):
        (tmp_path / "layout" / f"{cell}.gds").write_bytes(b"gds")
    result = make("sim", "BENCH=steps", f"BUILD={tmp_path}")
    assert result.returncode != 0
    assert "reduced/ota.spice is missing, run make layout first" in result.stderr
