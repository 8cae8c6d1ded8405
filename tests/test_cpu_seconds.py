import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import cpu_seconds  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "cpu_seconds.py"


def fake_proc(tmp_path, processes):
    """A /proc of (pid, name, parent, utime, stime) entries."""
    for pid, name, parent, utime, stime in processes:
        folder = tmp_path / str(pid)
        folder.mkdir()
        # Fields after the name: state, ppid, then ten more before utime and stime
        after = ["S", str(parent)] + ["0"] * 9 + [str(utime), str(stime)] + ["0"] * 5
        (folder / "stat").write_text(f"{pid} ({name}) {' '.join(after)}\n")


def test_the_nearest_simulator_is_read(tmp_path, monkeypatch):
    fake_proc(tmp_path, [(40, "ngspice", 30, 1500, 250), (41, "sh", 40, 1, 1), (42, "python3", 41, 7, 3)])
    monkeypatch.setattr(cpu_seconds, "PROC", tmp_path)
    monkeypatch.setattr(cpu_seconds.os, "sysconf", lambda name: 100)
    assert cpu_seconds.simulator_cpu_seconds(42) == pytest.approx(17.5)


def test_a_name_with_spaces_and_brackets_is_parsed(tmp_path, monkeypatch):
    fake_proc(tmp_path, [(50, "ngspice", 1, 300, 100), (51, "a (b) c", 50, 9, 9)])
    monkeypatch.setattr(cpu_seconds, "PROC", tmp_path)
    monkeypatch.setattr(cpu_seconds.os, "sysconf", lambda name: 100)
    assert cpu_seconds.simulator_cpu_seconds(51) == pytest.approx(4.0)


def test_no_simulator_among_the_callers_fails(tmp_path, monkeypatch):
    fake_proc(tmp_path, [(60, "bash", 1, 5, 5), (61, "python3", 60, 5, 5)])
    monkeypatch.setattr(cpu_seconds, "PROC", tmp_path)
    with pytest.raises(LookupError):
        cpu_seconds.simulator_cpu_seconds(61)


def test_a_garbled_stat_fails(tmp_path, monkeypatch):
    (tmp_path / "70").mkdir()
    (tmp_path / "70" / "stat").write_text("70 ngspice S\n")
    monkeypatch.setattr(cpu_seconds, "PROC", tmp_path)
    with pytest.raises(ValueError):
        cpu_seconds.simulator_cpu_seconds(70)


def test_outside_a_simulator_the_script_exits_non_zero():
    print("cpu_seconds: started from pytest, which is no simulator")
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no ngspice process" in result.stderr
    assert "cpu_s" not in result.stdout
