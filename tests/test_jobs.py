import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import jobs  # noqa: E402
import measure  # noqa: E402

TEMPLATE = """Start-up from RF onset, one range
.include ../circuit/patch_rectifier.sp
.include coil_source.sp
.param amplitude=2.2 strap_high=0
xsource rf1 rf2 coil_source amplitude={amplitude}
.end
"""


def test_deck_takes_the_run_parameters_and_the_corner():
    deck = jobs.job_deck(TEMPLATE, "/run/header.spice", "/run/cells.spice", {"amplitude": 3.0, "strap_high": 1}, Path("/project"))
    lines = deck.splitlines()
    assert lines[0] == "Start-up from RF onset, one range"
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice", ".include /project/circuit/patch_rectifier.sp"]
    assert ".include /project/bench/coil_source.sp" in lines
    assert ".param amplitude=3.0 strap_high=1" in lines
    assert not any("../circuit" in line for line in lines)


def test_deck_without_the_parameter_fails():
    with pytest.raises(jobs.JobError):
        jobs.job_deck(TEMPLATE, "h", "n", {"phase": 90})


def test_a_failed_run_fails_the_bench(tmp_path, monkeypatch):
    deck = tmp_path / "bench" / "startup.sp"
    deck.parent.mkdir()
    deck.write_text(TEMPLATE)
    monkeypatch.setattr(jobs, "ROOT", tmp_path)
    with pytest.raises(jobs.JobError):
        jobs.run_jobs("startup", tmp_path / "out", "h", "n", simulator=("false",))
    assert (tmp_path / "out" / "startup_low" / "run.sp").is_file()


def shared_project(tmp_path, monkeypatch):
    for name in ("bench/startup.sp", "bench/coil_source.sp", "circuit/patch_rectifier.sp", "header.spice", "cells.spice"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text(TEMPLATE if name.endswith("startup.sp") else f"* {name}\n.param {name[:4]}=1\n")
    monkeypatch.setattr(jobs, "ROOT", tmp_path)
    counter = tmp_path / "count.sh"
    counter.write_text(f"#!/bin/sh\necho run >> {tmp_path / 'runs.txt'}\n")
    counter.chmod(0o755)
    return str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), (str(counter),)


def test_shared_runs_are_made_once_and_read_by_both_benches(tmp_path, monkeypatch):
    header, netlist, simulator = shared_project(tmp_path, monkeypatch)
    shared = tmp_path / "spec" / "shared_runs"
    jobs.shared_jobs("startup", tmp_path / "spec" / "startup", header, netlist, shared, simulator)
    jobs.shared_jobs("startup", tmp_path / "spec" / "model" / "transistor", header, netlist, shared, simulator)
    assert (tmp_path / "runs.txt").read_text().count("run") == len(jobs.JOBS["startup"]["runs"])
    for bench in ("startup", "model/transistor"):
        assert (tmp_path / "spec" / bench / "startup_low" / "run.sp").is_file()


def test_other_cells_make_runs_of_their_own_and_comments_do_not(tmp_path, monkeypatch):
    header, netlist, simulator = shared_project(tmp_path, monkeypatch)
    shared = tmp_path / "shared_runs"
    jobs.shared_jobs("startup", tmp_path / "first", header, netlist, shared, simulator)
    Path(netlist).write_text("* The cells of bench model\n.param cell=1\n")
    jobs.shared_jobs("startup", tmp_path / "second", header, netlist, shared, simulator)
    assert (tmp_path / "runs.txt").read_text().count("run") == len(jobs.JOBS["startup"]["runs"])
    Path(netlist).write_text(".param cell=2\n")
    jobs.shared_jobs("startup", tmp_path / "third", header, netlist, shared, simulator)
    assert (tmp_path / "runs.txt").read_text().count("run") == 2 * len(jobs.JOBS["startup"]["runs"])


def test_a_failed_shared_run_fails_every_bench_that_reads_it(tmp_path, monkeypatch):
    header, netlist, _ = shared_project(tmp_path, monkeypatch)
    shared = tmp_path / "shared_runs"
    for bench in ("startup", "model"):
        with pytest.raises(jobs.JobError, match="runs failed"):
            jobs.shared_jobs("startup", tmp_path / bench, header, netlist, shared, ("false",))


def test_jobs_needs_the_signoff_folders(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert jobs.main(["jobs.py", "startup"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def write_startup(folder, rise, rf_peak):
    time = numpy.linspace(0, 4e-6, 4001)
    vrect = numpy.clip(time / 0.3e-6, 0, 1) * 1.8
    pgood = numpy.where(time >= rise, vrect, 0.0)
    rf = rf_peak * numpy.sin(2 * numpy.pi * 13.56e6 * time)
    columns = {"v(vrect)": vrect, "v(pgood)": pgood, "v(rf1)": rf, "v(rf2)": -rf}
    for device in measure.RF_DEVICES:
        for node in device:
            if node not in ("vss", "vrect", "rf1", "rf2"):
                columns[f"v(xdut.{node})"] = vrect
    folder.mkdir(parents=True)
    rows = "\n".join(" ".join(f"{value:.6e}" for value in row) for row in zip(time, *columns.values()))
    (folder / "startup.dat").write_text(" time " + " ".join(columns) + "\n" + rows + "\n")


def test_startup_bench_reads_both_runs(tmp_path, capsys):
    write_startup(tmp_path / "startup_low", 1.2e-6, 2.0)
    write_startup(tmp_path / "startup_high", 0.7e-6, 2.5)
    measure.bench_startup(tmp_path)
    out = capsys.readouterr().out
    assert float(out.split("startup_low_us =")[1].split()[0]) == pytest.approx(1.2, abs=0.002)
    assert float(out.split("startup_high_us =")[1].split()[0]) == pytest.approx(0.7, abs=0.002)
    # The cross-coupled NMOS sees rf1 - rf2 from gate to drain, twice the larger peak
    assert float(out.split("stress_v =")[1].split()[0]) == pytest.approx(5.0, abs=0.01)


def test_each_run_leaves_its_cpu_time_and_the_bench_sums_them(tmp_path, monkeypatch):
    print("jobs: two runs of a shell stand-in, then their CPU seconds summed")
    header, netlist, simulator = shared_project(tmp_path, monkeypatch)
    jobs.run_jobs("startup", tmp_path / "out", header, netlist, simulator)
    for name in ("startup_low", "startup_high"):
        assert float((tmp_path / "out" / name / jobs.CPU_FILE).read_text()) >= 0
    (tmp_path / "out" / "startup_low" / jobs.CPU_FILE).write_text("12.5\n")
    (tmp_path / "out" / "startup_high" / jobs.CPU_FILE).write_text("30.25\n")
    assert jobs.cpu_seconds("startup", tmp_path / "out") == pytest.approx(42.75)


def test_a_missing_or_garbled_cpu_time_fails(tmp_path):
    for name in ("startup_low", "startup_high"):
        (tmp_path / name).mkdir()
    (tmp_path / "startup_low" / jobs.CPU_FILE).write_text("3.0\n")
    with pytest.raises(jobs.JobError):
        jobs.cpu_seconds("startup", tmp_path)
    (tmp_path / "startup_high" / jobs.CPU_FILE).write_text("three\n")
    with pytest.raises(jobs.JobError):
        jobs.cpu_seconds("startup", tmp_path)


def test_clamp_benches_measure_the_runs_that_they_start():
    for bench, runs in measure.CLAMP_RUNS.items():
        assert tuple(jobs.JOBS[bench]["runs"]) == runs
