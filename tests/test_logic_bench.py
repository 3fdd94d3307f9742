import importlib.util
from pathlib import Path

import pytest

from model import TYPICAL, calibration_outcomes, count_bounds, replay, stored_code_run
from readring import InputError

ROOT = Path(__file__).parent.parent
LOG = (ROOT / "tests/cases/logic_tb_two_runs.log").read_text()


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def cases(bench):
    return (bench.Case("middle_w3_t128", TYPICAL, 3, 128), bench.Case("stored_w2_t128", TYPICAL, 2, 128, recal=False))


def failed(bench, cases, text):
    return [name for name, _ in bench.judge(cases, text).failed]


def edit(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


# MODEL HELPERS
def test_stored_code_status():
    assert stored_code_run(14, 64, 113, 128, 2).status == 0
    assert stored_code_run(31, 60, 100, 128, 2).status == 1
    assert stored_code_run(0, 70, 150, 128, 2).status == 2
    assert stored_code_run(0, 64, 150, 128, 2).status == 0
    assert stored_code_run(14, 64, 0, 128, 2).status == 3


def test_outcomes_hold_the_replay():
    def bounds(code, asserted):
        return count_bounds(TYPICAL.divider_frequency(code, asserted), 2)

    allowed = calibration_outcomes(bounds, 128, 2)
    assert allowed == {(13, 0), (14, 0)}
    assert {(replay(TYPICAL, 128, 2, phase / 8).code, 0) for phase in range(8)} <= allowed
    assert calibration_outcomes(lambda code, asserted: (0, 0), 128, 1) == {(31, 3)}
    assert calibration_outcomes(bounds, 128, 2, stored_code=20) == {(20, 0)}


# CASE TABLE
def test_half_period_is_half_the_divider_period(bench):
    halves = bench.half_periods_fs(bench.Case("typical", TYPICAL, 3, 128))
    assert len(halves) == 64
    assert halves[14] == pytest.approx(0.5e15 / TYPICAL.divider_frequency(14), abs=1)
    assert halves[32 + 14] == pytest.approx(0.5e15 / TYPICAL.divider_frequency(14, True), abs=1)
    assert halves[32 + 14] < halves[14]


# JUDGE
def test_known_log_passes(bench, cases):
    check = bench.judge(cases, LOG)
    assert check.failed == []
    assert len(check.items) == 38


def test_doubled_count_is_caught(bench, cases):
    text = edit(LOG, "code=8 wl=0 cycles=64 count=105", "code=8 wl=0 cycles=64 count=210")
    assert "middle_w3_t128.window1" in failed(bench, cases, text)


@pytest.mark.parametrize("low_count, code", [(124, 14), (128, 13)])
def test_nearer_of_c_and_c_plus_1(bench, cases, low_count, code):
    # code 13 is kept and code 14 cut; the logic reported 14 with its count of 129
    text = edit(LOG, "code=13 wl=0 cycles=64 count=124", f"code=13 wl=0 cycles=64 count={low_count}")
    assert ("middle_w3_t128.code" in failed(bench, cases, text)) == (code != 14)


def test_wrong_code_and_status_are_caught(bench, cases):
    names = failed(bench, cases, edit(LOG, "code=14 count_off=129", "code=13 count_off=129"))
    assert {"middle_w3_t128.code", "middle_w3_t128.model"} <= set(names)
    names = failed(bench, cases, edit(LOG, "count_on=226 status=0", "count_on=226 status=2"))
    assert names == ["middle_w3_t128.status", "middle_w3_t128.model"]


def test_done_time_sign_and_length(bench, cases):
    # done before start, and a run one window too long
    names = failed(bench, cases, edit(LOG, "start=344000", "start=35136000"))
    assert "middle_w3_t128.done_time" in names
    names = failed(bench, cases, edit(LOG, "busy_fall=17740000 done_rise=17740000",
                                      "busy_fall=20460000 done_rise=20460000"))
    assert "middle_w3_t128.done_time" in names


def test_stored_run_must_not_search(bench, cases):
    text = edit(LOG, "window case=1 code=14 wl=0", "window case=1 code=16 wl=0")
    assert "stored_w2_t128.stored_code" in failed(bench, cases, text)


def test_second_run_is_caught(bench, cases):
    text = edit(LOG, "busy_rises=1 busy_falls=1 done_rises=1 done_falls=1",
                "busy_rises=2 busy_falls=1 done_rises=1 done_falls=1")
    assert "stored_w2_t128.busy" in failed(bench, cases, text)


def test_unknown_output_fails(bench, cases):
    text = edit(LOG, "count_off=64 count_on=113", "count_off=x count_on=113")
    assert "stored_w2_t128.outputs_known" in failed(bench, cases, text)


# IDLE
def host_cases(bench):
    return (bench.Case("middle_w3_t128", TYPICAL, 3, 128, host_rows=(3, 12)),
            bench.Case("stored_w2_t128", TYPICAL, 2, 128, recal=False, stop_us=2, host_rows=(9, 6)))


def with_idle(text, stopped_held=1, second_sel=4096):
    lines = text.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("window case=0"))
    lines[first:first] = ["host case=0 row=3 sel=8 clock=1", f"host case=0 row=12 sel={second_sel} clock=1"]
    second = next(index for index, line in enumerate(lines) if line.startswith("window case=1"))
    lines[second:second] = ["host case=1 row=9 sel=512 clock=0", "host case=1 row=6 sel=64 clock=0",
                            f"stopped case=1 held={stopped_held}"]
    return "\n".join(lines) + "\n"


def test_idle_records_pass(bench):
    assert failed(bench, host_cases(bench), with_idle(LOG)) == []


def test_gated_clock_running_while_idle_is_caught(bench, cases):
    text = edit(LOG, "idle_clocks=0", "idle_clocks=250")
    assert failed(bench, cases, text) == ["middle_w3_t128.idle_gated"]


def test_host_row_without_its_select_is_caught(bench):
    assert failed(bench, host_cases(bench), with_idle(LOG, second_sel=8)) == ["middle_w3_t128.host_rows"]


def test_outputs_moved_while_stopped_are_caught(bench):
    assert failed(bench, host_cases(bench), with_idle(LOG, stopped_held=0)) == ["stored_w2_t128.clock_stopped"]


def test_missing_host_writes_are_caught(bench):
    assert "middle_w3_t128.host_rows" in failed(bench, host_cases(bench), LOG)


# BROKEN LOGS
def test_missing_case_fails(bench, cases):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith("run case=1"))
    assert "stored_w2_t128.result" in failed(bench, cases, text)


@pytest.mark.parametrize("text", [
    "",
    LOG.replace("end cases=2", ""),
    LOG.replace("count=121", "count=1 21"),
    LOG + "Segmentation fault\n",
])
def test_garbled_log_raises(bench, cases, text):
    with pytest.raises(InputError):
        bench.judge(cases, text)


def test_reset_log(bench):
    lines = [f"checkpoint at={name} unknown=0" for name in bench.RESET_CHECKPOINTS]
    text = "\n".join(lines + ["end unknowns=0 failures=0"])
    unknown, fails = bench.parse_reset(text, "zeros")
    assert sum(count for count, _ in unknown.values()) == 0 and fails == []

    text = "\n".join(lines[:2] + ["checkpoint at=released unknown=5 busy code"] + lines[3:]
                     + ["fail ro_en_at_reset", "end unknowns=5 failures=1"])
    unknown, fails = bench.parse_reset(text, "ones")
    assert unknown["released"] == (5, ["busy", "code"])
    assert fails == ["reset_ones.ro_en_at_reset"]

    with pytest.raises(InputError):
        bench.parse_reset("\n".join(lines[:-1] + ["end unknowns=0 failures=0"]), "zeros")
    with pytest.raises(InputError):
        bench.parse_reset("\n".join(lines + ["end unknowns=3 failures=0"]), "zeros")
