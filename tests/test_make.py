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
