import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
THREADS = 2
TYPICAL_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
INPUT_DENSITY = 0  # transitions a second on each data input, held through a run


class ReportError(Exception):
    pass


# REPORT PARSERS
def worst_slacks(text, corners=CORNERS):
    """Worst setup and hold slack in ns over the corners, from 6_figures.rpt."""
    tables = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "corner":
            current = (words[1], words[2])
            tables[current] = []
        elif not words:
            current = None
        elif current is not None and len(words) == 2 and words[0] != "Group":
            try:
                slack = float(words[1])
            except ValueError:
                raise ReportError(f"unreadable slack line: {line!r}") from None
            if not math.isfinite(slack):
                raise ReportError(f"no constrained path in group {words[0]} at {current[0]}")
            tables[current].append(slack)

    worst = {}
    for check in ("max", "min"):
        slacks = []
        for corner in corners:
            found = tables.get((corner, check))
            if not found:
                raise ReportError(f"no {check} slack at corner {corner}")
            slacks += found
        worst[check] = min(slacks)
    return worst["max"], worst["min"]


def count_after(text, label):
    """The count on the one line that reads 'LABEL N'."""
    found = re.findall(rf"^{re.escape(label)} (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"expected one '{label} N' line, found {len(found)}")
    return int(found[0])


def drc_count(text):
    """Violations left in the detailed router's report (5_route_drc.rpt)."""
    return len(re.findall(r"^\s*violation type:", text, re.M))


def total_power_uw(text):
    """Total of report_power, in uW."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "Total":
            try:
                return float(words[4]) * 1e6
            except (IndexError, ValueError):
                raise ReportError(f"unreadable power line: {line!r}") from None
    raise ReportError("report_power has no Total line")


def read_report(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


# FLOW
def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise SystemExit("FLOW_HOME and PDK_ROOT must be set")

    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    command = ["make", "-C", flow_home,
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", f"PROJECT_ROOT={ROOT}", f"NUM_CORES={THREADS}"]
    with open(work / "flow.log", "w") as log:
        if subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode:
            raise SystemExit(f"the flow failed, see {work / 'flow.log'}")

    results = work / "results" / "sky130hd" / "rrm_ctrl" / "base"
    reports = work / "reports" / "sky130hd" / "rrm_ctrl" / "base"
    env = dict(os.environ,
               RESULTS_DIR=str(results), REPORTS_DIR=str(reports),
               TYPICAL_LIB=f"{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/lib/{TYPICAL_LIB}",
               INPUT_DENSITY=str(INPUT_DENSITY))
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(THREADS),
               str(ROOT / "flow" / "power.tcl")]
    with open(work / "power.log", "w") as log:
        if subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env).returncode:
            raise SystemExit(f"the power report failed, see {work / 'power.log'}")
    return reports


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    start = time.monotonic()
    reports = run_flow(work)

    try:
        figures = read_report(reports / "6_figures.rpt")
        setup, hold = worst_slacks(figures)
        violations = (drc_count(read_report(reports / "5_route_drc.rpt"))
                      + count_after(figures, "antenna nets")
                      + count_after(figures, "unrouted nets"))
        power = total_power_uw(read_report(reports / "6_power_typical.rpt"))
    except ReportError as error:
        raise SystemExit(f"flow reports: {error}")

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"power_uw = {power:.2f}")
    print(f"power at tt, clk 25 MHz, div_clk free-running at 9.9 ns, "
          f"data inputs at {INPUT_DENSITY} transitions a second", file=sys.stderr)
    print(f"flow run {time.monotonic() - start:.0f} s in {work}", file=sys.stderr)


if __name__ == "__main__":
    main()
