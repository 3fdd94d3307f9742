import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import TYPICAL, calibration_cycles, calibration_outcomes, count_bounds, replay, stored_code_run  # noqa: E402
from readring import CLOCK_PERIOD, InputError, search_counts, window_cycles  # noqa: E402

CLOCK_PS = round(CLOCK_PERIOD * 1e12)
START_CYCLES = 3            # start pin to busy, through the synchroniser
ROW_FLIP = 5                # the row pin moves to row ^ 5 while busy
RESET_PASSES = ("zeros", "ones", "mixed")
RESET_CHECKPOINTS = ("reset_before_clock", "reset_clocked", "released", "reset_in_run",
                     "reset_in_run_clocked", "released_after_run")
TIMEOUT_S = 300


@dataclass(frozen=True)
class Case:
    name: str
    ring: object            # model.Ring, or None for a div_clk held low
    window: int
    target: int
    recal: bool = True
    restarts: tuple = ()    # cycles after start at which start rises again
    idle: int = 4           # cycles with clk running before the start
    stop_us: float = 0      # clk stopped this long, then 3 cycles before the start
    host_rows: tuple = ()   # two rows that the host addresses while idle

    def bounds(self, code, asserted=False):
        if self.ring is None:
            return 0, 0
        return count_bounds(self.ring.divider_frequency(code, asserted), self.window)


def scaled(share):
    return replace(TYPICAL, q=TYPICAL.q * share)


def late_restart(ring, target, window):
    """A start inside the asserted window, a few cycles before done."""
    return calibration_cycles(replay(ring, target, window).windows, window) - 8


def last_restart(ring, target, window):
    """A start half a cycle before done, still inside the synchroniser when busy falls."""
    return calibration_cycles(replay(ring, target, window).windows, window) - 1


FAST = scaled(0.75)
SLOW = scaled(1.3)
TOO_SLOW = scaled(2.0)      # below target even at code 31
TOO_FAST = scaled(0.35)     # above target even at code 0

CASES = (
    Case("middle_w3_t128", TYPICAL, 3, 128),
    Case("middle_w2_t128", TYPICAL, 2, 128),
    Case("middle_w1_t128", TYPICAL, 1, 128),
    Case("middle_w0_t128", TYPICAL, 0, 128),
    Case("stored_w2_t128", TYPICAL, 2, 128, recal=False),
    Case("stored_fast_w3_t128", FAST, 3, 128, recal=False),
    Case("msb_cleared_w2_t96", TYPICAL, 2, 96),
    Case("high_w3_t170", TYPICAL, 3, 170),
    Case("low_fast_w2_t96", FAST, 2, 96),
    Case("low_fast_w0_t112", FAST, 0, 112),
    Case("high_slow_w2_t128", SLOW, 2, 128),
    Case("high_slow_w1_t150", SLOW, 1, 150),
    Case("top_w2_t128", TOO_SLOW, 2, 128),
    Case("stored_top_w1_t128", TOO_SLOW, 1, 128, recal=False),
    Case("zero_w2_t128", TOO_FAST, 2, 128),
    Case("zero_w3_t128", TOO_FAST, 3, 128),
    Case("held_w1_t128", None, 1, 128),
    Case("after_held_w1_t128", TYPICAL, 1, 128),
    Case("restart_early_w0_t128", TYPICAL, 0, 128, restarts=(12,)),
    Case("restart_late_w2_t128", TYPICAL, 2, 128, restarts=(late_restart(TYPICAL, 128, 2),)),
    Case("restart_last_w0_t128", TYPICAL, 0, 128, restarts=(last_restart(TYPICAL, 128, 0),)),
    Case("restart_search_w1_t128", TYPICAL, 1, 128, restarts=(60, 100)),
    Case("long_idle_w2_t128", TYPICAL, 2, 128, idle=2000),
    Case("host_rows_w0_t128", TYPICAL, 0, 128, host_rows=(3, 12)),
    Case("clock_stopped_w1_t128", TYPICAL, 1, 128, stop_us=10, host_rows=(9, 6)),
    Case("stopped_stored_w0_t128", TYPICAL, 0, 128, recal=False, stop_us=2),
)


# CASE FILE
def half_periods_fs(case):
    if case.ring is None:
        return [1] * 64
    halves = [round(0.5e15 / case.ring.divider_frequency(code, asserted))
              for asserted in (False, True) for code in range(32)]
    if max(halves) >= 1 << 31:
        raise InputError(f"{case.name}: a half-period of {max(halves)} fs does not fit the table")
    return halves


def case_file(cases):
    lines = [str(len(cases))]
    for index, case in enumerate(cases):
        # start pin and first divider edge at spread, repeatable points of their cycles
        start_ps = round(CLOCK_PS * (0.1 + (0.37 * index) % 0.8))
        first_edge_fs = round(0.5e15 / 50e6 * ((0.61 * index) % 1.0))
        restarts = list(case.restarts) + [0] * (2 - len(case.restarts))
        hosts = list(case.host_rows) if case.host_rows else [-1, -1]
        if len(hosts) != 2:
            raise InputError(f"{case.name}: host_rows holds {len(hosts)} rows, 2 wanted")
        lines.append(" ".join(str(value) for value in (
            int(case.recal), case.window, case.target, index % 16, int(case.ring is None), start_ps,
            *restarts, first_edge_fs, case.idle, round(case.stop_us * 1e6), *hosts)))
        lines.append(" ".join(str(value) for value in half_periods_fs(case)))
    return "\n".join(lines) + "\n"


# LOG
NUMBER = r"(-?[0-9]+|[0-9xXzZ]+)"
WINDOW_KEYS = ("case", "code", "wl", "cycles", "count")
RUN_KEYS = ("case", "start", "busy_rise", "busy_fall", "done_rise", "done_fall", "ro_en_rise", "ro_en_fall",
            "busy_rises", "busy_falls", "done_rises", "done_falls", "ro_en_rises", "ro_en_falls", "done_before",
            "code", "count_off", "count_on", "status", "busy", "done", "ro_en", "wl_en", "sel_busy", "sel_idle",
            "idle_clocks")
HOST_KEYS = ("case", "row", "sel", "clock")


def record(prefix, keys):
    return re.compile(rf"^{prefix} " + " ".join(f"{key}={NUMBER}" for key in keys) + "$")


WINDOW_LINE = record("window", WINDOW_KEYS)
RUN_LINE = record("run", RUN_KEYS)
HOST_LINE = record("host", HOST_KEYS)
STOPPED_LINE = record("stopped", ("case", "held"))
TIMEOUT_LINE = re.compile(r"^timeout case=(\d+)$")
END_LINE = re.compile(r"^end cases=(\d+)$")
FINISH_LINE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\S+\)$")


def value(text):
    """A logged number, or None where it holds unknown bits."""
    return None if re.search(r"[xXzZ]", text) else int(text)


def parse_log(text):
    windows, runs, timeouts, ended = {}, {}, set(), None
    hosts, stops = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or FINISH_LINE.match(line):
            continue
        if match := WINDOW_LINE.match(line):
            fields = dict(zip(WINDOW_KEYS, map(value, match.groups())))
            windows.setdefault(fields["case"], []).append(fields)
        elif match := RUN_LINE.match(line):
            fields = dict(zip(RUN_KEYS, map(value, match.groups())))
            if fields["case"] in runs:
                raise InputError(f"log line {number}: case {fields['case']} has a second result")
            runs[fields["case"]] = fields
        elif match := HOST_LINE.match(line):
            fields = dict(zip(HOST_KEYS, map(value, match.groups())))
            hosts.setdefault(fields["case"], []).append(fields)
        elif match := STOPPED_LINE.match(line):
            case, held = map(value, match.groups())
            stops.setdefault(case, []).append(held)
        elif match := TIMEOUT_LINE.match(line):
            timeouts.add(int(match.group(1)))
        elif match := END_LINE.match(line):
            ended = int(match.group(1))
        else:
            raise InputError(f"log line {number} is not understood: {line[:120]!r}")
    if ended is None:
        raise InputError("the log has no end line, so the testbench stopped early")
    if None in windows or None in runs or None in hosts or None in stops:
        raise InputError("a case number in the log holds unknown bits")
    return windows, runs, timeouts, ended, hosts, stops


# CHECKS
class Checks:
    def __init__(self):
        self.items = []

    def __call__(self, name, ok, detail=""):
        self.items.append((name, bool(ok), detail))
        return bool(ok)

    @property
    def failed(self):
        return [(name, detail) for name, ok, detail in self.items if not ok]


def known(*values):
    return all(item is not None for item in values)


def rule_result(case, off, on, stored_code):
    """The logic's rule on the counts it read: the result and the codes the rule asks for."""
    count_on = on["count"] if on else None
    if not case.recal:
        count_off = off[0]["count"] if off else 0
        return stored_code_run(stored_code, count_off, count_on or 0, case.target, case.window), [stored_code]
    counts = iter(window["count"] for window in off)
    asked = []

    def count(code):
        asked.append(code)
        return next(counts, 0)

    return search_counts(count, case.target, case.window, count_on=count_on), asked


def judge_idle(check, case, run, hosts, stops):
    """The gated clock, the stopped clock and the host's rows while idle."""
    name = case.name
    check(f"{name}.idle_gated", run["idle_clocks"] == 0,
          f"the gated clock rose {run['idle_clocks']} times while idle")
    if case.host_rows:
        seen = [(host["row"], host["sel"]) for host in hosts]
        wanted = [(row, 1 << row) for row in case.host_rows]
        check(f"{name}.host_rows", seen == wanted and all(host["clock"] == int(not case.stop_us) for host in hosts),
              f"rows and sel {seen} while idle, {wanted} wanted")
    elif hosts:
        check(f"{name}.host_rows", False, f"{len(hosts)} host writes in a case without them")
    if case.stop_us:
        check(f"{name}.clock_stopped", stops == [1], f"outputs held through the stop: {stops}")
    elif stops:
        check(f"{name}.clock_stopped", False, "a stop in a case without one")


def judge_case(check, case, index, windows, run, stored_code, done_expected):
    name = case.name
    off = [window for window in windows if window["wl"] == 0]
    on = [window for window in windows if window["wl"] == 1]
    if not all(known(*window.values()) for window in windows):
        check(f"{name}.windows_known", False, "a window holds unknown bits")
        return None
    if not case.recal and stored_code is None:
        check(f"{name}.stored_code", False, "the run before it left no code")
        return None

    # WINDOW COUNTS
    for position, window in enumerate(off):
        low, high = case.bounds(window["code"])
        check(f"{name}.window{position}", low <= window["count"] <= high,
              f"code {window['code']} counted {window['count']}, bounds {low} to {high}")
    check(f"{name}.window_length", all(window["cycles"] == window_cycles(case.window) for window in windows),
          f"gates of {sorted({window['cycles'] for window in windows})} cycles, {window_cycles(case.window)} wanted")
    check(f"{name}.asserted_window", len(on) == 1 and windows[-1] is on[0],
          f"{len(on)} asserted windows, the last window wl={windows[-1]['wl'] if windows else None}")

    # RESULT AGAINST THE RULE
    result, asked = rule_result(case, off, on[-1] if on else None, stored_code)
    check(f"{name}.trial_codes", asked == [window["code"] for window in off],
          f"measured {[window['code'] for window in off]}, the rule asks for {asked}")
    check(f"{name}.code", run["code"] == result.code, f"code {run['code']}, the rule gives {result.code}")
    check(f"{name}.count_off", run["count_off"] == result.count_off,
          f"count_off {run['count_off']}, the rule gives {result.count_off}")
    check(f"{name}.status", run["status"] == result.status,
          f"status {run['status']}, the rule gives {result.status}")
    if on:
        low, high = case.bounds(on[0]["code"], True)
        check(f"{name}.count_on", run["count_on"] == on[0]["count"] and low <= run["count_on"] <= high
              and on[0]["code"] == run["code"],
              f"count_on {run['count_on']} at code {on[0]['code']}, window {on[0]['count']}, bounds {low} to {high}")
    else:
        check(f"{name}.count_on", False, "no asserted window")
    allowed = calibration_outcomes(case.bounds, case.target, case.window,
                                   stored_code=None if case.recal else stored_code)
    check(f"{name}.model", (run["code"], run["status"]) in allowed,
          f"code {run['code']} status {run['status']}, the model allows {sorted(allowed)}")
    if not case.recal:
        check(f"{name}.stored_code", run["code"] == stored_code and all(w["code"] == stored_code for w in windows),
              f"code {run['code']} from windows at {[w['code'] for w in windows]}, stored {stored_code}")

    # HANDSHAKE
    start = run["start"]
    expected_windows = len(result.trials) + 1
    if known(run["done_rise"]) and run["done_rises"] == 1:
        cycles = (run["done_rise"] - start) / CLOCK_PS
        want = calibration_cycles(expected_windows, case.window)
        check(f"{name}.done_time", abs(cycles - want) <= 1, f"done {cycles:.2f} cycles after start, {want} wanted")
    else:
        check(f"{name}.done_time", False, f"done rose {run['done_rises']} times")
    check(f"{name}.busy", run["busy_rises"] == 1 and run["busy_falls"] == 1
          and 0 < run["busy_rise"] - start <= START_CYCLES * CLOCK_PS and run["busy_fall"] == run["done_rise"]
          and run["busy"] == 0,
          f"{run['busy_rises']} rises, {run['busy_falls']} falls, up {(run['busy_rise'] - start) / CLOCK_PS:.2f} "
          f"cycles after start, down at {run['busy_fall']} ps with done at {run['done_rise']} ps")
    check(f"{name}.done", run["done_before"] == done_expected and run["done_falls"] == done_expected
          and (not done_expected or 0 < run["done_fall"] - start <= START_CYCLES * CLOCK_PS)
          and run["done_rises"] == 1 and run["done"] == 1,
          f"high before start {run['done_before']}, {run['done_falls']} falls, {run['done_rises']} rises, "
          f"high at the end {run['done']}")
    check(f"{name}.ro_en", run["ro_en_rises"] == 1 and run["ro_en_falls"] == 1
          and run["ro_en_rise"] == run["busy_rise"] and run["ro_en_fall"] == run["done_rise"]
          and run["ro_en"] == 0 and run["wl_en"] == 0,
          f"{run['ro_en_rises']} rises, {run['ro_en_falls']} falls, wl_en {run['wl_en']} at the end")
    row = index % 16
    check(f"{name}.select", run["sel_busy"] == 1 << row and run["sel_idle"] == 1 << (row ^ ROW_FLIP),
          f"sel {run['sel_busy']} while busy for row {row}, {run['sel_idle']} idle for row {row ^ ROW_FLIP}")
    if case.restarts:
        check(f"{name}.restart_ignored", run["busy_rises"] == 1 and run["done_rises"] == 1
              and len(windows) == expected_windows,
              f"{run['busy_rises']} runs and {len(windows)} windows after a start while busy")
    return run["code"] if run["done_rises"] == 1 else None


def judge(cases, text):
    """Every check of the run, from the testbench log."""
    windows, runs, timeouts, ended, hosts, stops = parse_log(text)
    check = Checks()
    check("log.cases", ended == len(cases), f"{ended} of {len(cases)} cases ran")
    stored_code, done_expected = None, 0
    for index, case in enumerate(cases):
        run = runs.get(index)
        if run is None:
            check(f"{case.name}.result", False, "the case left no result")
            stored_code, done_expected = None, 0
            continue
        check(f"{case.name}.finished", index not in timeouts, "done never rose")
        outputs = [run[key] for key in RUN_KEYS]
        if not known(*outputs):
            check(f"{case.name}.outputs_known", False, "an output holds unknown bits")
            stored_code, done_expected = None, 0
            continue
        judge_idle(check, case, run, hosts.get(index, []), stops.get(index, []))
        stored_code = judge_case(check, case, index, windows.get(index, []), run, stored_code, done_expected)
        done_expected = run["done"]
    return check


# RESET TEST
CHECKPOINT_LINE = re.compile(r"^checkpoint at=(\w+) unknown=(\d+)((?: \w+)*)$")
FAIL_LINE = re.compile(r"^fail (\w+)$")
RESET_END_LINE = re.compile(r"^end unknowns=(\d+) failures=(\d+)$")


def parse_reset(text, inputs):
    """Unknown output bits at each checkpoint, and the names of failed reset checks."""
    unknown, failed, ended = {}, [], None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or FINISH_LINE.match(line):
            continue
        if match := CHECKPOINT_LINE.match(line):
            unknown[match.group(1)] = (int(match.group(2)), match.group(3).split())
        elif match := FAIL_LINE.match(line):
            failed.append(f"reset_{inputs}.{match.group(1)}")
        elif match := RESET_END_LINE.match(line):
            ended = int(match.group(1)), int(match.group(2))
        else:
            raise InputError(f"reset log ({inputs}) line {number} is not understood: {line[:120]!r}")
    if ended is None:
        raise InputError(f"the reset log ({inputs}) has no end line")
    if set(unknown) != set(RESET_CHECKPOINTS):
        raise InputError(f"the reset log ({inputs}) has checkpoints {sorted(unknown)}")
    if ended != (sum(count for count, _ in unknown.values()), len(failed)):
        raise InputError(f"the reset log ({inputs}) totals {ended} disagree with its lines")
    return unknown, failed


# TOOLS
def run_tool(arguments, log):
    try:
        completed = subprocess.run(arguments, capture_output=True, text=True, timeout=TIMEOUT_S, cwd=ROOT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise InputError(f"{arguments[0]} did not run: {error}") from None
    log.write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise InputError(f"{arguments[0]} exited with {completed.returncode}, see {log}")
    return completed.stdout


def compile_bench(folder, top, bench):
    image = folder / f"{top}.vvp"
    run_tool(["iverilog", "-g2012", "-o", str(image), "-s", top, str(ROOT / bench), str(ROOT / "rtl/rrm_ctrl.sv"),
              str(ROOT / "rtl/sim/dlclkp_model.sv")],
             folder / f"{top}.iverilog.log")
    return image


def main():
    began = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        cases = folder / "cases.txt"
        cases.write_text(case_file(CASES))
        image = compile_bench(folder, "logic_tb", "benches/logic_tb.sv")
        text = run_tool(["vvp", "-n", str(image), f"+cases={cases}"], folder / "logic_tb.log")
        check = judge(CASES, text)

        image = compile_bench(folder, "logic_reset_tb", "benches/logic_reset_tb.sv")
        unknowns = 0
        for inputs in RESET_PASSES:
            text = run_tool(["vvp", "-n", str(image), f"+inputs={inputs}"], folder / f"logic_reset_{inputs}.log")
            unknown, failed = parse_reset(text, inputs)
            for point, (count, outputs) in unknown.items():
                unknowns += count
                if count:
                    print(f"unknown: reset_{inputs}.{point} ({count} bits in {', '.join(outputs)})")
            for name in failed:
                check(name, False, "still high 1 ps after rst_n fell")
    except InputError as error:
        print(f"error: {error}")
        print("failures = 1")
        return 1

    for name, detail in check.failed:
        print(f"failed: {name} ({detail})")
    missing = [name for name, detail in check.failed if name.endswith(".result")]
    print(f"cases = {len(CASES)}")
    print(f"checks = {len(check.items)}")
    print(f"failures = {len(check.failed)}")
    print(f"unknowns = {unknowns}")
    print(f"run_s = {time.monotonic() - began:.1f}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
