"""The power bench's supply probes on a small top of known wiring."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import power  # noqa: E402

TOP = """.subckt rrm_top a b vdd vddh vcell vss
xone a b vdd vss blk_a
xtwo a vdd vddh vss blk_b
xcol b vcell vss blk_c
cwire a vss 8f
.ends rrm_top
"""


def test_each_supply_pin_gets_its_own_probe():
    text, probes = power.probed_top(TOP)
    assert probes == [("xone", "vdd"), ("xtwo", "vdd"), ("xtwo", "vddh"), ("xcol", "vcell")]
    assert "xone a b vdd_xone vss blk_a" in text
    assert "xtwo a vdd_xtwo vddh_xtwo vss blk_b" in text
    assert "vp_xtwo_vddh vddh vddh_xtwo 0" in text
    assert "cwire a vss 8f" in text
    assert text.rstrip().endswith(".ends rrm_top")


def test_subcircuit_name_is_never_taken_for_a_supply():
    _, probes = power.probed_top(TOP.replace("blk_c", "vcell"))
    assert ("xcol", "vcell") in probes and len(probes) == 4


def test_split_measures_sum_both_supplies_of_a_block():
    _, probes = power.probed_top(TOP)
    active, down, names = power.split_lines(probes)
    assert "let p_two = v(vdd)*i(v.xtop.vp_xtwo_vdd) + v(vddh)*i(v.xtop.vp_xtwo_vddh)" in active
    assert names == ["p_one_uw", "p_two_uw", "p_col_uw", "i_down_one_na", "i_down_two_na", "i_down_col_na"]


def test_missing_top_fails():
    with pytest.raises(SystemExit):
        power.probed_top(".subckt other a b\n.ends\n")


def test_cycle_charge_is_power_over_supply_and_frequency():
    charges = power.cycle_charges({"f_on_mhz": 200.0, "p_one_uw": 36.0, "p_two_uw": 3.6, "code": 14}, 1.8)
    assert charges == pytest.approx({"q_one_fc": 100.0, "q_two_fc": 10.0})


def test_cycle_charge_needs_a_running_ring():
    with pytest.raises(SystemExit):
        power.cycle_charges({"f_on_mhz": 0.0, "p_one_uw": 36.0}, 1.8)


def test_power_down_split_uses_the_decks_window():
    _, probes = power.probed_top(TOP)
    _, down, _ = power.split_lines(probes)
    assert "meas tran i_one_avg avg i_one from=$&t_down to=$&t_end" in down
    deck = (Path(__file__).resolve().parent.parent / "benches/power.sp").read_text()
    assert deck.index("let t_down = ") < deck.index(power.DOWN_MARK)
