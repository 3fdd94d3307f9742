import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("calibrate_bench", ROOT / "benches/calibrate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_sweep_enters_each_code_from_below(bench):
    assert bench.sweep_codes([1, 16, 20, 22, 23]) == [0, 1, 14, 15, 16, 18, 19, 20, 21, 22, 23]


def test_target_pins(bench):
    pins = bench.target_pins(96).splitlines()[1:]
    assert [line.endswith("{vdd}") for line in pins] == [bit in (5, 6) for bit in range(10)]


def test_deck_b_steps_through_the_codes(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = bench.deck_b([5, 6, 9], 1.62)
    assert deck.count("stop when time") == 2
    assert f"tran 0.1n {bench.SWEEP_START + 3 * bench.STEP:g}" in deck
    assert deck.count("resume") == 2


def test_deck_b_enables_the_ring_before_the_operating_point(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    control = bench.deck_b([5, 6, 9], 1.62).split(".control")[1]
    setup = control.split("tran 0.1n")[0]
    assert "let vhi = 1.62" in setup
    assert "alter vro dc=$&vhi" in setup
    assert "alter vbusy dc=$&vhi" in setup
    assert "alter vc0 dc=$&vhi" in setup and "alter vc2 dc=$&vhi" in setup


def test_readback_starts_after_the_row_change(bench, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(bench, "logic_wrapper", lambda folder: folder / "logic.spice")
    deck = bench.deck_a(tmp_path, bench.TARGET, True)
    assert bench.CALIBRATION_READ < bench.ROW_CHANGE < bench.READBACK_START < bench.READBACK_READ
    assert f"start_period={bench.READBACK_START - 1e-6:g}" in deck
    assert f"tran 0.15n {bench.READBACK_READ + 50e-9:g}" in deck
