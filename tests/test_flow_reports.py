"""Readers of the logic flow's reports, on report texts written for these tests."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402
from run_flow import ReportError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def table(corner, check, *slacks):
    rows = "".join(f"group{index:<30d}{slack:>12}\n" for index, slack in enumerate(slacks))
    return f"corner {corner} {check}\nGroup    Slack\n---------------\n{rows}\n"


def figures(slow_setup, fast_setup, slow_hold, fast_hold):
    return (table("slow", "max", 12.0, slow_setup) + table("slow", "min", 3.0, slow_hold)
            + table("fast", "max", 12.0, fast_setup) + table("fast", "min", 3.0, fast_hold))


# KNOWN ANSWERS
def test_worst_slacks_of_the_case_report():
    text = (CASES / "flow_figures.rpt").read_text()
    assert run_flow.worst_slacks(text) == (-0.3016, 0.2024)


def test_counts_of_the_case_report():
    text = (CASES / "flow_figures.rpt").read_text()
    assert run_flow.count_after(text, "antenna nets") == 2
    assert run_flow.count_after(text, "unrouted nets") == 1


def test_router_violations_are_counted_one_by_one():
    assert run_flow.drc_count((CASES / "flow_route_drc.rpt").read_text()) == 3
    assert run_flow.drc_count("") == 0


def test_total_power_in_microwatts():
    text = (CASES / "flow_power.rpt").read_text()
    assert run_flow.total_power_uw(text) == pytest.approx(810.24)


# WORST OF TWO, BOTH ORDERS
@pytest.mark.parametrize("slow, fast", [(1.5, 0.4), (0.4, 1.5)])
def test_setup_takes_the_worse_corner(slow, fast):
    assert run_flow.worst_slacks(figures(slow, fast, 0.3, 0.3))[0] == 0.4


@pytest.mark.parametrize("slow, fast", [(0.25, -0.05), (-0.05, 0.25)])
def test_hold_takes_the_worse_corner(slow, fast):
    assert run_flow.worst_slacks(figures(2.0, 2.0, slow, fast))[1] == -0.05


def test_setup_and_hold_are_not_swapped():
    assert run_flow.worst_slacks(figures(2.0, 3.0, 0.1, 0.2)) == (2.0, 0.1)


# MISSING OR GARBLED
def test_missing_corner_fails():
    text = table("slow", "max", 1.0) + table("slow", "min", 0.1) + table("fast", "max", 1.0)
    with pytest.raises(ReportError):
        run_flow.worst_slacks(text)


def test_empty_table_fails():
    text = figures(1.0, 1.0, 0.1, 0.1).replace("corner fast min", "corner fast min\n")
    with pytest.raises(ReportError):
        run_flow.worst_slacks(text)


def test_garbled_slack_fails():
    text = figures(1.0, 1.0, 0.1, 0.1).replace("0.1\n", "0.1x\n", 1)
    with pytest.raises(ReportError):
        run_flow.worst_slacks(text)


def test_unconstrained_group_fails():
    with pytest.raises(ReportError):
        run_flow.worst_slacks(figures(1.0, "INF", 0.1, 0.1))


@pytest.mark.parametrize("text", ["unrouted nets 0\n", "antenna nets\n",
                                  "antenna nets 0\nantenna nets 3\n"])
def test_antenna_count_must_stand_once(text):
    with pytest.raises(ReportError):
        run_flow.count_after(text, "antenna nets")


@pytest.mark.parametrize("text", ["", "Total  4.8e-04 3.2e-04\n", "Total  a b c d\n"])
def test_power_without_a_total_fails(text):
    with pytest.raises(ReportError):
        run_flow.total_power_uw(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        run_flow.read_report(tmp_path / "5_route_drc.rpt")


# ACTIVITY RECORDS
ANNOTATION = "vcd          4904\nunannotated     0\n"
ACTIVE = "VCD info: dumpfile active.vcd opened for output.\nrecord phase=active cycles=34 div_clk_toggles=262\n"
IDLE = "record phase=idle_clk cycles=250 finished=1 done=1 busy=0 ro_en=0\n"


def test_annotation_counts_the_pins_left():
    assert run_flow.annotation(ANNOTATION) == 0
    assert run_flow.annotation(ANNOTATION.replace("unannotated     0", "unannotated     17")) == 17


@pytest.mark.parametrize("text", ["", "vcd          4904\n", "unannotated     0\n",
                                  ANNOTATION.replace(" 0", " x"), ANNOTATION + "unannotated 3\n"])
def test_garbled_annotation_fails(text):
    with pytest.raises(ReportError):
        run_flow.annotation(text)


def test_records_of_the_phases():
    assert run_flow.record(ACTIVE, "active") == {"cycles": 34, "div_clk_toggles": 262}
    assert run_flow.record(IDLE, "idle_clk")["cycles"] == 250
    assert run_flow.record(IDLE.replace("idle_clk", "idle_stopped"), "idle_stopped")["done"] == 1


@pytest.mark.parametrize("text, phase", [
    ("", "active"),
    (ACTIVE, "idle_clk"),
    (ACTIVE + ACTIVE, "active"),
    (ACTIVE.replace("cycles=34", "cycles=33"), "active"),
    (ACTIVE.replace("toggles=262", "toggles=0"), "active"),
    (ACTIVE.replace("toggles=262", "toggles=2x9"), "active"),
    (IDLE.replace("finished=1", "finished=0"), "idle_clk"),
    (IDLE.replace("busy=0", "busy=1"), "idle_clk"),
    (IDLE.replace(" ro_en=0", ""), "idle_clk"),
])
def test_wrong_or_missing_record_fails(text, phase):
    with pytest.raises(ReportError):
        run_flow.record(text, phase)
