"""Short-window calibration and a written pattern read back, against the model's choice."""
import os
import shutil
import sys
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from readring import (CLOCK_PERIOD, bus_value, count_edges, divider_phases, gate_openings,  # noqa: E402
                      read_waveform, replay_frequencies, replay_reach, rising_edges, row_bit,
                      span_frequencies, window_cycles)
from readring.ngspice import run  # noqa: E402

ROOT = Path.cwd()
WINDOW = 0
TARGET = 128
LOW_TARGET = 96             # well below the count of code 16, so the search must clear the MSB
LOW_TARGET_CORNERS = ("tt",)
THRESHOLD = 0.15 / 2        # half the sensitivity minimum
PATTERN = {3: 0, 9: 1}
SEARCH_WINDOWS = 6          # five trials and the code 0 window
TRIALS = 5

# Run B is swept only at the codes that the replay can reach. Each trial window of run A
# gives the frequency at its own code, and the settled frequency of run B is taken to lie
# within TOLERANCE of it; elsewhere only the rise of the frequency with the code is used.
# Run B read 2.1% below the first trial of run A at ff_hot (code 16, just after the start)
# and about 1% below the later ones, so 1% let the replay ask for a code that was not swept.
TOLERANCE = 0.025

# RUN A SCHEDULE
# The calibration ends 3.96 us after its start at every corner and the readback 2.03 us after
# its own, since both count clock cycles. The step limit holds while the ring is idle too, so
# the gaps after each done are kept short.
CALIBRATION_READ = 5.05e-6
ROW_CHANGE = 5.1e-6
READBACK_START = 5.2e-6
READBACK_READ = 7.3e-6

# RUN B SCHEDULE
# The ring is enabled in the operating point, so the mirror starts settled and the ring
# runs at once. One code a step from SWEEP_START: 100 ns to settle, the rest measured.
SWEEP_START = 100e-9
STEP = 200e-9
SETTLE = 100e-9
# The ring takes a few hundred ns to settle from a step of many codes, so every code of
# the reach is entered through the codes just below it, as in a sweep of all codes.
LEAD_CODES = 2

WORDS = {"code": 5, "count_off": 12, "count_on": 12, "status": 2}

# RUN TIME
# printed for tools/run_times.py
RUN_TIME = f"""
* RUN TIME
let run_stop = time[length(time) - 1]
echo "run time simulated $&run_stop s"
shell sh {ROOT / 'benches/cpu_time.sh'}"""

RUN_A = """
* SUPPLIES
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}
Vcell vcell 0 {vcell}

* HOST
{schedule}
.include {host}

* HOST PINS
Vrecal recal_src 0 pwl(0 {vdd} {change} {vdd} {changed} 0)
Rrecal recal_src recal 1k
* row 3 for its write and the calibration, row 9 for its write and the readback
Vrow0 row0_src 0 {vdd}
Vrow1 row1_src 0 pwl(0 {vdd} 450n {vdd} 450.1n 0 850n 0 850.1n {vdd} {change} {vdd} {changed} 0)
Vrow2 row2_src 0 0
Vrow3 row3_src 0 pwl(0 0 450n 0 450.1n {vdd} 850n {vdd} 850.1n 0 {change} 0 {changed} {vdd})
Rrow0 row0_src row0 1k
Rrow1 row1_src row1 1k
Rrow2 row2_src row2 1k
Rrow3 row3_src row3 1k
{targets}

* HOST WRITE
* bitline drivers on from 150 to 400 ns (row 3) and 500 to 750 ns (row 9), 200 ps edges
* whost opens the selected row for 100 ns inside each
Vhost_en host_en 0 pwl(0 0 150n 0 150.2n {vdd} 400n {vdd} 400.2n 0 500n 0 500.2n {vdd} 750n {vdd} 750.2n 0)
Vdata_bl data_bl 0 pwl(0 0 450n 0 450.2n {vdd})
Vdata_blb data_blb 0 pwl(0 {vdd} 450n {vdd} 450.2n 0)
xhost_bl data_bl host_en bl vdd 0 host_tristate
xhost_blb data_blb host_en blb vdd 0 host_tristate
Vwh whost_src 0 pwl(0 0 200n 0 200.2n {vdd} 300n {vdd} 300.2n 0 550n 0 550.2n {vdd} 650n {vdd} 650.2n 0)
Rwh whost_src whost 1k

* LOGIC
* window 0
xlogic clk rst_n start recal row0 row1 row2 row3 0 0 target0 target1 target2 target3 target4 target5 target6 target7 target8 target9 div_clk
+ busy done code0 code1 code2 code3 code4 count_off0 count_off1 count_off2 count_off3 count_off4 count_off5 count_off6 count_off7 count_off8 count_off9 count_off10 count_off11 count_on0 count_on1 count_on2 count_on3 count_on4 count_on5 count_on6 count_on7 count_on8 count_on9 count_on10 count_on11 status0 status1 ro_en wl_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 rrm_ctrl_cosim

* MONITOR
xtop ro_en wl_en code0 code1 code2 code3 code4 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 whost ibias div_clk bl blb vcell vdd vddh 0 rrm_top

* Rows 3 and 9 start opposite to the pattern, so only a good write passes.
{initial}
* KLU solves this netlist faster than the default sparse solver. The logic's A devices make
* ngspice cut trtol from 7 to 1, and xtrtol puts it back (note "CPU time of the benches").
* The step limit sets the ring's error here. The trapezoidal rule at 0.15 ns puts the ring
* closer to run B than gear at 0.1 ns did, for two thirds of the CPU.
.option method=trap klu

.control
set num_threads=1
set xtrtol=7
save clk div_clk start busy done vdd xtop.xcolumn.xcell3.q xtop.xcolumn.xcell9.q {saved}
stop when time = {calibrated}
tran 0.15n {end}

* CALIBRATION RECORD
* written at the calibration's end, so that the record holds its windows and not the readback's
set wr_singlescale
set wr_vecnames
wrdata clocks.txt clk div_clk busy code0 code1 code2 code3 code4
resume
let half = v(vdd)[0]/2

* EVENTS
{events}

* WRITTEN CELLS
meas tran q_row3 find v(xtop.xcolumn.xcell3.q) at=950n
meas tran q_row9 find v(xtop.xcolumn.xcell9.q) at=950n

* RESULT WORDS
{words}
{run_time}
.endc
.end
"""

RUN_B = """
* HOST WRITE
* released as at the end of the writes in run A, so the bitlines carry the same load
Vhost_en host_en 0 0
Vdata_bl data_bl 0 {vdd}
Vdata_blb data_blb 0 0
xhost_bl data_bl host_en bl vdd 0 host_tristate
xhost_blb data_blb host_en blb vdd 0 host_tristate

* The fixture's row 3 holds 1; a later .ic sets the written 0 instead.
.ic v(xtop.xcolumn.xcell3.q)=0 v(xtop.xcolumn.xcell3.qb)={vcell}

.control
set num_threads=1
save xtop.clk_ro vdd xtop.xcolumn.xcell3.q
{stops}
let vhi = {vhi}

* ENABLE ON ROW 3 AT THE FIRST CODE
* set before the operating point, so that the mirror starts settled
alter vro dc=$&vhi
alter vbusy dc=$&vhi
alter vsel0 dc=0
alter vsel3 dc=$&vhi
{first}
tran 0.1n {end}

* CODE SWEEP
{sweep}
meas tran q_row3 find v(xtop.xcolumn.xcell3.q) at={check}

set wr_singlescale
set wr_vecnames
wrdata ro.txt xtop.clk_ro
{run_time}
.endc
.end
"""


def cell_states():
    opposite = {row: 1 - bit for row, bit in PATTERN.items()}
    lines = []
    for row in range(16):
        bit = opposite.get(row, 0 if row == 0 else 1)
        high, low = ("{vcell}", 0) if bit else (0, "{vcell}")
        lines.append(f".ic v(xtop.xcolumn.xcell{row}.q)={high} v(xtop.xcolumn.xcell{row}.qb)={low}")
    return "\n".join(lines)


def target_pins(target):
    lines = [f"* target {target}"]
    for bit in range(10):
        lines.append(f"Vtarget{bit} target{bit} 0 {'{vdd}' if target >> bit & 1 else 0}")
    return "\n".join(lines)


def word_nodes():
    return [f"{word}{bit}" for word, width in WORDS.items() for bit in range(width)]


def reads(readback):
    return [("cal", CALIBRATION_READ)] + ([("read", READBACK_READ)] if readback else [])


def events(readback):
    found = {"t_start": ("start", 1), "t_busy": ("busy", 1), "t_done": ("done", 1)}
    if readback:
        found.update(t_readback=("start", 2), t_done_readback=("done", 2))
    return found


def deck_a(folder, target, readback):
    if readback:
        schedule = [f"* calibration from 1 us, readback from {READBACK_START * 1e6:g} us",
                    f".param start_delay=1u start_width=200n start_period={READBACK_START - 1e-6:g}"]
    else:
        schedule = ["* calibration alone from 1 us",
                    ".param start_delay=1u start_width=200n start_period=20u"]
    measures = [f"meas tran {name} when v({node})=$&half rise={rise}"
                for name, (node, rise) in events(readback).items()]
    finds = []
    for prefix, time in reads(readback):
        finds += [f"meas tran {prefix}_{node} find v({node}) at={time:g}" for node in word_nodes()]
    end = READBACK_READ if readback else CALIBRATION_READ
    body = RUN_A.replace("{initial}", cell_states()).replace("{words}", "\n".join(finds))
    body = body.replace("{saved}", " ".join(word_nodes())).replace("{targets}", target_pins(target))
    body = body.replace("{schedule}", "\n".join(schedule)).replace("{host}", str(ROOT / "benches/host.inc"))
    body = body.replace("{events}", "\n".join(measures)).replace("{end}", f"{end + 50e-9:g}")
    body = body.replace("{calibrated}", f"{CALIBRATION_READ:g}")
    body = body.replace("{change}", f"{ROW_CHANGE:g}").replace("{changed}", f"{ROW_CHANGE + 100e-12:g}")
    body = body.replace("{run_time}", RUN_TIME)
    parts = [
        "calibration and pattern readback with the logic" if readback else "calibration to a lower target with the logic",
        *common_includes(),
        f".include {logic_wrapper(folder)}",
        f".include {ROOT / 'benches/host_tristate.inc'}",
        body,
    ]
    return "\n".join(parts)


def common_includes():
    return [
        f".include {Path(os.environ['SIGNOFF_HEADER']).resolve()}",
        ".param vcell=1.8",
        f".include {Path(os.environ['SIGNOFF_NETLIST']).resolve()}",
        f".include {ROOT / 'spice/rrm_column.spice'}",
        f".include {ROOT / 'spice/rrm_top.spice'}",
    ]


def logic_wrapper(folder):
    """The logic wrapper with its image copied into the run folder.

    ngspice lowers the case of a sim_args path, so the image is given by a short
    relative name and ngspice runs in this folder.
    """
    image = ROOT / "build/rrm_ctrl.vvp"
    sources = [ROOT / "rtl/rrm_ctrl.sv", ROOT / "rtl/sim/dlclkp_model.sv"]
    for source in sources:
        if not image.is_file() or image.stat().st_mtime < source.stat().st_mtime:
            raise SystemExit(f"{image} is missing or older than {source}; run make rtl")
    shutil.copyfile(image, folder / "rrm_ctrl.vvp")
    text = (ROOT / "spice/rrm_ctrl_cosim.spice").read_text()
    if text.count('sim_args=["$ROOT/build/rrm_ctrl.vvp"]') != 1:
        raise SystemExit("the logic wrapper has no single sim_args line to point at the run folder")
    text = text.replace('sim_args=["$ROOT/build/rrm_ctrl.vvp"]', 'sim_args=["./rrm_ctrl.vvp"]')
    path = folder / "logic.spice"
    path.write_text(text)
    return path


def deck_b(codes, vdd):
    times = [SWEEP_START + index * STEP for index in range(len(codes))]
    end = SWEEP_START + len(codes) * STEP
    stops = "\n".join(f"stop when time = {time:g}" for time in times[1:])
    sweep = []
    for code in codes[1:]:
        sweep += [code_pins(code), "resume"]
    body = RUN_B.replace("{stops}", stops).replace("{sweep}", "\n".join(sweep))
    body = body.replace("{first}", code_pins(codes[0])).replace("{vhi}", f"{vdd:g}")
    body = body.replace("{end}", f"{end:g}").replace("{check}", f"{end - 10e-9:g}")
    body = body.replace("{run_time}", RUN_TIME)
    parts = [
        "deasserted ring frequency at the codes that the replay can reach",
        *common_includes(),
        f".include {ROOT / 'benches/monitor_fixture.inc'}",
        f".include {ROOT / 'benches/host_tristate.inc'}",
        "* At the default reltol the free-running ring comes out about 0.9 % fast, enough to",
        "* move a window 0 count. Run A is already close, as the logic's events hold its steps short.",
        "* At reltol 1e-4 the trapezoidal rule lands within 0.02 % of reltol 1e-5, and gear 0.17 % fast.",
        ".option method=trap reltol=1e-4 klu",
        body,
    ]
    return "\n".join(parts)


def code_pins(code):
    return "\n".join(f"alter vc{bit} dc={'$&vhi' if code >> bit & 1 else '0'}" for bit in range(5))


def simulate(name, text, names):
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(text(folder) if callable(text) else text)
    return folder, run(deck, names)


def words(figures, prefix, vdd):
    return {word: bus_value([figures[f"{prefix}_{word}{bit}"] for bit in range(width)], vdd)
            for word, width in WORDS.items()}


class Calibration:
    """One calibration of run A: its windows, and the code and frequency of each trial."""

    def __init__(self, folder, target, vdd):
        time, clock = read_waveform(folder / "clocks.txt", 1)
        divided, busy, *code_bits = (read_waveform(folder / "clocks.txt", column)[1] for column in range(2, 9))
        self.target = target
        self.length = window_cycles(WINDOW) * CLOCK_PERIOD
        self.busy = rising_edges(time, busy, vdd / 2)[0]
        self.divider_edges = rising_edges(time, divided, vdd / 2)
        self.openings = gate_openings(rising_edges(time, clock, vdd / 2), self.busy, WINDOW, SEARCH_WINDOWS)
        self.phases = divider_phases(self.divider_edges, self.openings)
        trials = self.openings[:TRIALS]
        self.codes = [bus_value([np.interp(opening, time, bit) for bit in code_bits], vdd) for opening in trials]

        # A trial's code holds until two cycles after its gate closes. Only the later part of
        # that span is measured, since the ring is still settling from the step at the start.
        self.frequencies = span_frequencies(self.divider_edges, trials + self.length / 2,
                                            trials + self.length + 2 * CLOCK_PERIOD - 10e-9)

    def reach(self):
        known = dict(zip(self.codes, self.frequencies))
        return replay_reach(known, TOLERANCE, self.target, WINDOW, self.openings, self.phases)

    def replay(self, divider):
        return replay_frequencies(divider, self.target, WINDOW, self.openings, self.phases)


def sweep_codes(reach):
    codes = set()
    for code in reach:
        codes.update(range(max(0, code - LEAD_CODES), code + 1))
    return sorted(codes)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    low_target = os.environ["SIGNOFF_CORNER"] in LOW_TARGET_CORNERS
    runs = {"run_a": (TARGET, True)}
    if low_target:
        runs["run_low"] = (LOW_TARGET, False)
    # One ngspice process at a time, since signoff already runs the corners side by side
    results_a = {}
    for name, (target, readback) in runs.items():
        names = ["q_row3", "q_row9", *events(readback)]
        names += [f"{prefix}_{node}" for prefix, _ in reads(readback) for node in word_nodes()]
        results_a[name] = simulate(name, partial(deck_a, target=target, readback=readback), names)

    # CALIBRATION RECORDS
    searches = {name: Calibration(folder, runs[name][0], vdd) for name, (folder, _) in results_a.items()}
    reach = sorted(set().union(*(search.reach() for search in searches.values())))
    codes = sweep_codes(reach)
    folder_b, figures_b = simulate("run_b", deck_b(codes, vdd), ["q_row3"])

    # RUN A
    figures = results_a["run_a"][1]
    if not figures["t_start"] < figures["t_busy"] < figures["t_done"] < ROW_CHANGE:
        raise SystemExit("the calibration did not finish before the row pin moved")
    if not ROW_CHANGE < figures["t_readback"] < figures["t_done_readback"] < READBACK_READ:
        raise SystemExit("the readback did not finish before its words were read")
    for name, (folder, found) in results_a.items():
        if not found["t_start"] < found["t_busy"] < found["t_done"] < CALIBRATION_READ:
            raise SystemExit(f"the calibration of {name} did not finish before its words were read")
        if abs(found["t_busy"] - searches[name].busy) > 1e-12:
            raise SystemExit(f"the calibration record of {name} places busy elsewhere than its measure")
    calibration = words(figures, "cal", vdd)
    readback = words(figures, "read", vdd)

    # RUN B
    if figures_b["q_row3"] > 0.1 * vdd:
        raise SystemExit("row 3 of the frequency sweep does not hold the written 0")
    time, signal = read_waveform(folder_b / "ro.txt")
    starts = SWEEP_START + STEP * np.arange(len(codes)) + SETTLE
    swept = dict(zip(codes, span_frequencies(rising_edges(time, signal, vdd / 2), starts, starts - SETTLE + STEP)))
    ring = {code: swept[code] for code in reach}
    divider = {code: hertz / 2 for code, hertz in ring.items()}

    # MODEL
    # A code outside the reach raises here and fails the bench.
    models = {name: search.replay(divider) for name, search in searches.items()}
    if low_target and models["run_low"].code >= 1 << 4:
        raise SystemExit(f"the model calls for code {models['run_low'].code} at target {LOW_TARGET}, "
                         "so that calibration no longer clears the MSB")

    # RECORDS
    # run_a_count is what run A's divider gave in the same window, whatever its code, and
    # margin_pct the change of f(code) that would move the model's count by one
    results = Path(os.environ["SIGNOFF_DIR"])
    with open(results / "ring.csv", "w") as table:
        table.write("code,ring_hz\n")
        for code, hertz in ring.items():
            table.write(f"{code},{hertz:.6e}\n")
    with open(results / "model.csv", "w") as table:
        table.write("target,window,open_s,phase,model_code,model_count,run_a_code,run_a_count,run_a_hz,margin_pct\n")
        for search, model in zip(searches.values(), models.values()):
            for index, (code, count) in enumerate(model.trials):
                opening, phase = search.openings[index], search.phases[index]
                own = count_edges(search.divider_edges, opening, opening + search.length)
                periods = divider[code] * search.length
                margin = min(abs(phase + count - periods), abs(phase + count - 1 - periods)) / periods
                seen = (search.codes[index], f"{search.frequencies[index]:.6e}") if index < TRIALS else ("", "")
                table.write(f"{search.target},{index},{opening:.6e},{phase:.4f},{code},{count},{seen[0]},{own},"
                            f"{seen[1]},{100 * margin:.3f}\n")

    # FIGURES
    rows = {3: (calibration["count_off"], calibration["count_on"]),
            9: (readback["count_off"], readback["count_on"])}
    errors = sum(row_bit(off, on, THRESHOLD) != PATTERN[row] for row, (off, on) in rows.items())
    print(f"code_error = {abs(calibration['code'] - models['run_a'].code)}")
    print(f"pattern_errors = {errors}")
    print(f"code = {calibration['code']}")
    print(f"code_model = {models['run_a'].code}")
    for row, (off, on) in rows.items():
        print(f"count_off_row{row} = {off}")
        print(f"count_on_row{row} = {on}")
    print(f"status = {calibration['status']}")
    print(f"done_us = {(figures['t_done'] - figures['t_start']) * 1e6:.4f}")
    if low_target:
        low = words(results_a["run_low"][1], "cal", vdd)
        print(f"code_error_low_target = {abs(low['code'] - models['run_low'].code)}")
        print(f"code_low_target = {low['code']}")
        print(f"code_model_low_target = {models['run_low'].code}")
        print(f"status_low_target = {low['status']}")
    print(f"codes_swept = {len(codes)}")


if __name__ == "__main__":
    main()
