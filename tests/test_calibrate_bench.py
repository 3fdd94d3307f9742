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
    deck = bench.deck_b([5, 6, 9])
    assert deck.count("stop when time") == 3
    assert f"tran 0.1n {bench.SWEEP_START + 3 * bench.STEP:g}" in deck
    assert deck.count("resume") == 3
