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
KIT_VERILOG = ("primitives.v", "sky130_fd_sc_hd.v")
PHASES = ("active", "idle_clk", "idle_stopped")
ASSERTED_CYCLES = 34        # wl_en high at window 2, the 2-cycle wait and the 32-cycle window
IDLE_CYCLES = 250
ON_DIVIDER_HZ = 96.2e6      # div_clk of power_tb.sv while wl_en is high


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


def annotation(text):
    """Pins left without recorded activity, from report_activity_annotation."""
    found = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if len(found) != 1 or not re.search(r"^vcd\s+\d+\s*$", text, re.M):
        raise ReportError("the activity annotation has no vcd and unannotated counts")
    return int(found[0])


def record(text, phase):
    """The testbench's record line of a phase, checked against the phase it should hold."""
    found = re.findall(rf"^record phase={phase} ((?:\w+=-?\d+ ?)+)$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"expected one record line of phase {phase}, found {len(found)}")
    fields = dict(item.split("=") for item in found[0].split())
    fields = {key: int(number) for key, number in fields.items()}
    if phase == "active":
        toggles = round(2 * ON_DIVIDER_HZ * ASSERTED_CYCLES * 40e-9)
        if fields.get("cycles") != ASSERTED_CYCLES or abs(fields.get("div_clk_toggles", 0) - toggles) > 4:
            raise ReportError(f"the asserted window held {fields}, {ASSERTED_CYCLES} cycles and about "
                              f"{toggles} div_clk toggles wanted")
    else:
        wanted = {"cycles": IDLE_CYCLES, "finished": 1, "done": 1, "busy": 0, "ro_en": 0}
        if any(fields.get(key) != value for key, value in wanted.items()):
            raise ReportError(f"the {phase} record held {fields}, {wanted} wanted")
    return fields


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
    return results, reports


# ACTIVITY AND POWER
def run_logged(command, log, env=None):
    with open(log, "w") as stream:
        if subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env).returncode:
            raise SystemExit(f"{command[0]} failed, see {log}")
    return log.read_text()


def simulate_power(work, results, reports):
    """Gate-level records of the routed netlist, then report_power on each."""
    pdk_root = os.environ["PDK_ROOT"]
    kit = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    folder = work / "power"
    folder.mkdir(exist_ok=True)
    image = folder / "power_tb.vvp"
    run_logged(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image), "-s", "power_tb",
                str(ROOT / "flow" / "power_tb.sv"), str(results / "6_final.v"),
                *[str(kit / name) for name in KIT_VERILOG]], folder / "iverilog.log")

    figures = {}
    for phase in PHASES:
        vcd = folder / f"{phase}.vcd"
        text = run_logged(["vvp", "-n", str(image), f"+phase={phase}", f"+vcd={vcd}"], folder / f"{phase}.log")
        record(text, phase)
        report = reports / f"6_power_{phase}.rpt"
        env = dict(os.environ, RESULTS_DIR=str(results), VCD_FILE=str(vcd), REPORT_FILE=str(report),
                   TYPICAL_LIB=f"{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/lib/{TYPICAL_LIB}")
        run_logged(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                    str(ROOT / "flow" / "power.tcl")], folder / f"{phase}.openroad.log", env)
        left = annotation(read_report(Path(f"{report}.annotation")))
        if left:
            raise ReportError(f"{left} pins of the routed netlist have no recorded activity in {phase}")
        figures[phase] = total_power_uw(read_report(report))
        vcd.unlink()
    return figures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve() / "flow"
    start = time.monotonic()
    results, reports = run_flow(work)

    try:
        power = simulate_power(work, results, reports)
        figures = read_report(reports / "6_figures.rpt")
        setup, hold = worst_slacks(figures)
        violations = (drc_count(read_report(reports / "5_route_drc.rpt"))
                      + count_after(figures, "antenna nets")
                      + count_after(figures, "unrouted nets"))
    except ReportError as error:
        raise SystemExit(f"flow reports: {error}")

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"logic_active_uw = {power['active']:.3f}")
    print(f"logic_idle_clk_uw = {power['idle_clk']:.4f}")
    print(f"logic_idle_stopped_nw = {power['idle_stopped'] * 1e3:.3f}")
    print("power at tt from a gate-level Icarus simulation of the routed netlist (6_final.v, the kit's cell "
          "models, unit flop delay): the asserted window of a default run with div_clk at "
          f"{ON_DIVIDER_HZ / 1e6:g} MHz, then {IDLE_CYCLES} idle cycles after a run with clk at 25 MHz "
          "and with clk stopped", file=sys.stderr)
    print(f"flow run {time.monotonic() - start:.0f} s in {work}", file=sys.stderr)


if __name__ == "__main__":
    main()
