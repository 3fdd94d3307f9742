"""The run-time report on a small run folder written for these tests."""
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import run_times  # noqa: E402
from run_times import RunError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "run_times"
START = 1_800_000_000

# file times in seconds after START; git keeps none, so they are set here
TIMES = {
    "trim/tt_vcell_1.8/run.sp": 0, "trim/tt_vcell_1.8/run.log": 330,
    "trim/ss_cold_vcell_1.8/run.sp": 0, "trim/ss_cold_vcell_1.8/run.log": 540,
    "model/tt/command.log.cmd": 0, "model/tt/command.log": 480,
    "model/tt/ring/run.sp": 2, "model/tt/ring/run.log": 470,
    "model/tt/cell/run.sp": 2, "model/tt/cell/run.log": 20,
    "logic/tt/command.log.cmd": 0, "logic/tt/command.log": 45,
}


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "readringmonitor"
    shutil.copytree(CASE, folder)
    for name, offset in TIMES.items():
        os.utime(folder / "spec" / name, (START + offset, START + offset))
    return folder


def by_part(simulations):
    return {(item.bench, item.run, item.part): item for item in simulations}


# KNOWN ANSWERS
def test_every_run_with_its_times(run):
    simulations, commands = run_times.read_spec(run)
    found = by_part(simulations)
    assert set(found) == {("trim", "tt_vcell_1.8", ""), ("trim", "ss_cold_vcell_1.8", ""),
                          ("model", "tt", "ring"), ("model", "tt", "cell")}
    trim = found[("trim", "ss_cold_vcell_1.8", "")]
    assert trim.simulated == pytest.approx(3.6e-6)
    assert trim.cpu == pytest.approx(480.0)
    assert trim.wall == pytest.approx(540.0)
    assert found[("model", "tt", "ring")].wall == pytest.approx(468.0)
    assert found[("model", "tt", "cell")].simulated is None
    assert {(item.bench, item.wall) for item in commands} == {("model", 480.0), ("logic", 45.0)}


def test_report_sums_and_longest(run, capsys):
    assert run_times.main([str(run), "--run", "test run of commit 0000000"]) == 0
    text = capsys.readouterr().out
    assert "test run of commit 0000000" in text
    lines = text.splitlines()
    model = lines.index("   * - model")
    # corners, runs, simulated us, CPU, longest CPU, longest wall (the command's own)
    assert lines[model + 1:model + 7] == ["     - 1", "     - 2", "     - 4.20", "     - 7.20", "     - 7.00",
                                          "     - 8.00"]
    everything = lines.index("   * - all")
    assert lines[everything + 4] == f"     - {(301.5 + 480 + 420 + 12) / 60:.2f}"
    assert "Icarus" in text


# MISSING AND GARBLED FILES
def test_missing_log_fails(run):
    (run / "spec/model/tt/ring/run.log").unlink()
    with pytest.raises(RunError, match="missing"):
        run_times.read_spec(run)


@pytest.mark.parametrize("old, new", [
    ("run time cpu 301.50 s", ""),
    ("run time cpu 301.50 s", "run time cpu 3o1.50 s"),
    ("run time cpu 301.50 s", "run time cpu nan s"),
    ("run time cpu 301.50 s", "run time cpu -1 s"),
    ("run time cpu 301.50 s", "run time cpu 301.50"),
    ("run time simulated 3.6E-06 s", ""),
    ("run time simulated 3.6E-06 s", "run time simulated 3.6E-06 s\nrun time simulated 3.6E-06 s"),
])
def test_garbled_or_absent_line_fails(run, old, new):
    log = run / "spec/trim/tt_vcell_1.8/run.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    with pytest.raises(RunError):
        run_times.read_spec(run)


def test_log_older_than_its_deck_fails(run):
    os.utime(run / "spec/trim/tt_vcell_1.8/run.log", (START - 10, START - 10))
    with pytest.raises(RunError, match="older"):
        run_times.read_spec(run)


def test_command_bench_without_a_deck_fails(run):
    shutil.rmtree(run / "spec/model/tt/ring")
    shutil.rmtree(run / "spec/model/tt/cell")
    with pytest.raises(RunError, match="no ngspice deck"):
        run_times.read_spec(run)


def test_missing_spec_fails(tmp_path, capsys):
    assert run_times.main([str(tmp_path), "--run", "test run"]) == 1
    assert "missing" in capsys.readouterr().err
