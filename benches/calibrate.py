"""Short-window calibration and a written pattern read back, against the model's choice."""
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from readring import (CLOCK_PERIOD, bus_value, count_edges, divider_phases, gate_openings,  # noqa: E402
                      read_waveform, replay_frequencies, rising_edges, row_bit, span_frequencies,
                      window_cycles)
from readring.ngspice import run  # noqa: E402

ROOT = Path.cwd()
WINDOW = 0
TARGET = 128
THRESHOLD = 0.15 / 2        # half the sensitivity minimum
PATTERN = {3: 0, 9: 1}
SEARCH_WINDOWS = 6          # five trials and the code 0 window

# RUN A SCHEDULE
CALIBRATION_READ = 5.7e-6
READBACK_READ = 8.15e-6
ROW_CHANGE = 5.8e-6

# RUN B SCHEDULE
# the mirror settles until SWEEP_START, then one code a step: 100 ns to settle, the rest measured
SWEEP_START = 1.2e-6
STEP = 300e-9
SETTLE = 100e-9

WORDS = {"code": 5, "count_off": 12, "count_on": 12, "status": 2}

RUN_A = """
* SUPPLIES
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}
Vcell vcell 0 {vcell}

* HOST PINS
* reference clock 25 MHz, reset and start through 1 kOhm with 100 ps edges
Vclk clk_src 0 pulse(0 {vdd} 37.5n 100p 100p 19.9n 40n)
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 100n 0 100.1n {vdd})
Rrst rst_src rst_n 1k
* calibration from 1 us, readback from 6.01 us
Vstart start_src 0 pwl(0 0 1u 0 1.0001u {vdd} 1.2u {vdd} 1.2001u 0 6.01u 0 6.0101u {vdd} 6.2u {vdd} 6.2001u 0)
Rstart start_src start 1k
Vrecal recal_src 0 pwl(0 {vdd} 5.8u {vdd} 5.8001u 0)
Rrecal recal_src recal 1k
* row 3 for its write and the calibration, row 9 for its write and the readback
Vrow0 row0_src 0 {vdd}
Vrow1 row1_src 0 pwl(0 {vdd} 450n {vdd} 450.1n 0 850n 0 850.1n {vdd} 5.8u {vdd} 5.8001u 0)
Vrow2 row2_src 0 0
Vrow3 row3_src 0 pwl(0 0 450n 0 450.1n {vdd} 850n {vdd} 850.1n 0 5.8u 0 5.8001u {vdd})
Rrow0 row0_src row0 1k
Rrow1 row1_src row1 1k
Rrow2 row2_src row2 1k
Rrow3 row3_src row3 1k
Vhi pin_hi 0 {vdd}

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

* HOST BIAS
* 5 uA while busy, turned on through a 50 ns filter, 50 MOhm source impedance
Rbf busy bias_on 50k
Cbf bias_on 0 1p
Bbias vdd ibias I = 5u * max(0, min(1, v(bias_on)/{vdd}))
Rbias ibias 0 50meg

* LOGIC
* window 0, target 128
xlogic clk rst_n start recal row0 row1 row2 row3 0 0 0 0 0 0 0 0 0 pin_hi 0 0 div_clk
+ busy done code0 code1 code2 code3 code4 count_off0 count_off1 count_off2 count_off3 count_off4 count_off5 count_off6 count_off7 count_off8 count_off9 count_off10 count_off11 count_on0 count_on1 count_on2 count_on3 count_on4 count_on5 count_on6 count_on7 count_on8 count_on9 count_on10 count_on11 status0 status1 ro_en wl_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 rrm_ctrl_cosim

* MONITOR
xtop ro_en wl_en code0 code1 code2 code3 code4 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 whost ibias div_clk bl blb vcell vdd vddh 0 rrm_top

* Rows 3 and 9 start opposite to the pattern, so only a good write passes.
{initial}
.option method=gear

.control
set num_threads=1
save clk div_clk start busy done vdd xtop.xcolumn.xcell3.q xtop.xcolumn.xcell9.q {saved}
tran 0.1n 8.2u
let half = v(vdd)[0]/2

* EVENTS
meas tran t_start when v(start)=$&half rise=1
meas tran t_busy when v(busy)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
meas tran t_readback when v(start)=$&half rise=2
meas tran t_done_readback when v(done)=$&half rise=2

* WRITTEN CELLS
meas tran q_row3 find v(xtop.xcolumn.xcell3.q) at=950n
meas tran q_row9 find v(xtop.xcolumn.xcell9.q) at=950n

* RESULT WORDS
{words}

* CLOCKS
set wr_singlescale
set wr_vecnames
wrdata clocks.txt clk div_clk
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
stop when time = 20n
{stops}
tran 0.1n {end}
let vhi = v(vdd)[length(v(vdd))-1]

* ENABLE ON ROW 3 AT CODE 0
alter vro dc=$&vhi
alter vbusy dc=$&vhi
alter vsel0 dc=0
alter vsel3 dc=$&vhi
resume

* CODE SWEEP
{sweep}
meas tran q_row3 find v(xtop.xcolumn.xcell3.q) at={check}

set wr_singlescale
set wr_vecnames
wrdata ro.txt xtop.clk_ro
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


def word_nodes():
    return [f"{word}{bit}" for word, width in WORDS.items() for bit in range(width)]


def word_measures():
    lines = []
    for prefix, time in (("cal", CALIBRATION_READ), ("read", READBACK_READ)):
        lines += [f"meas tran {prefix}_{node} find v({node}) at={time:g}" for node in word_nodes()]
    return "\n".join(lines)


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
    source = ROOT / "rtl/rrm_ctrl.sv"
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


def deck_a(folder):
    body = RUN_A.replace("{initial}", cell_states()).replace("{words}", word_measures())
    body = body.replace("{saved}", " ".join(word_nodes()))
    parts = [
        "calibration and pattern readback with the logic",
        *common_includes(),
        f".include {logic_wrapper(folder)}",
        f".include {ROOT / 'benches/host_tristate.inc'}",
        body,
    ]
    return "\n".join(parts)


def deck_b(folder):
    times = [SWEEP_START + code * STEP for code in range(32)]
    stops = "\n".join(f"stop when time = {time:g}" for time in times[1:])
    sweep = []
    for code in range(1, 32):
        sweep += [f"alter vc{bit} dc={'$&vhi' if code >> bit & 1 else '0'}" for bit in range(5)]
        sweep.append("resume")
    body = RUN_B.replace("{stops}", stops).replace("{sweep}", "\n".join(sweep))
    body = body.replace("{end}", f"{SWEEP_START + 32 * STEP:g}")
    body = body.replace("{check}", f"{SWEEP_START + 32 * STEP - 10e-9:g}")
    parts = [
        "deasserted ring frequency at every code",
        *common_includes(),
        f".include {ROOT / 'benches/monitor_fixture.inc'}",
        f".include {ROOT / 'benches/host_tristate.inc'}",
        "* At the default reltol the free-running ring comes out about 0.9 % fast, enough to",
        "* move a window 0 count. Run A is already close, as the logic's events hold its steps short.",
        ".option method=gear reltol=1e-4",
        body,
    ]
    return "\n".join(parts)


def simulate(name, writer, names):
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(writer(folder))
    return folder, run(deck, names)


def words(figures, prefix, vdd):
    return {word: bus_value([figures[f"{prefix}_{word}{bit}"] for bit in range(width)], vdd)
            for word, width in WORDS.items()}


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    names_a = ["t_start", "t_busy", "t_done", "t_readback", "t_done_readback", "q_row3", "q_row9"]
    names_a += [f"{prefix}_{node}" for prefix in ("cal", "read") for node in word_nodes()]
    with ThreadPoolExecutor(2) as pool:
        job_a = pool.submit(simulate, "run_a", deck_a, names_a)
        job_b = pool.submit(simulate, "run_b", deck_b, ["q_row3"])
        folder_a, figures = job_a.result()
        folder_b, figures_b = job_b.result()

    # RUN A
    if not figures["t_start"] < figures["t_busy"] < figures["t_done"] < ROW_CHANGE:
        raise SystemExit("the calibration did not finish before the row pin moved")
    if not ROW_CHANGE < figures["t_readback"] < figures["t_done_readback"] < READBACK_READ:
        raise SystemExit("the readback did not finish before its words were read")
    calibration = words(figures, "cal", vdd)
    readback = words(figures, "read", vdd)

    # RUN B
    if figures_b["q_row3"] > 0.1 * vdd:
        raise SystemExit("row 3 of the frequency sweep does not hold the written 0")
    time, signal = read_waveform(folder_b / "ro.txt")
    starts = SWEEP_START + STEP * np.arange(32) + SETTLE
    ring = span_frequencies(rising_edges(time, signal, vdd / 2), starts, starts - SETTLE + STEP)
    divider = ring / 2

    # MODEL
    time, clock = read_waveform(folder_a / "clocks.txt", 1)
    _, divided = read_waveform(folder_a / "clocks.txt", 2)
    divider_edges = rising_edges(time, divided, vdd / 2)
    openings = gate_openings(rising_edges(time, clock, vdd / 2), figures["t_busy"], WINDOW, SEARCH_WINDOWS)
    phases = divider_phases(divider_edges, openings)
    model = replay_frequencies(divider, TARGET, WINDOW, openings, phases)

    # RECORDS
    # run_a_count is what run A's divider gave in the same window, whatever its code, and
    # margin_pct the change of f(code) that would move the model's count by one
    length = window_cycles(WINDOW) * CLOCK_PERIOD
    results = Path(os.environ["SIGNOFF_DIR"])
    with open(results / "ring.csv", "w") as table:
        table.write("code,ring_hz\n")
        for code, hertz in enumerate(ring):
            table.write(f"{code},{hertz:.6e}\n")
    with open(results / "model.csv", "w") as table:
        table.write("window,open_s,phase,model_code,model_count,run_a_count,margin_pct\n")
        for index, (code, count) in enumerate(model.trials):
            own = count_edges(divider_edges, openings[index], openings[index] + length)
            periods = divider[code] * length
            margin = min(abs(phases[index] + count - periods), abs(phases[index] + count - 1 - periods)) / periods
            table.write(f"{index},{openings[index]:.6e},{phases[index]:.4f},{code},{count},{own},"
                        f"{100 * margin:.3f}\n")

    # FIGURES
    rows = {3: (calibration["count_off"], calibration["count_on"]),
            9: (readback["count_off"], readback["count_on"])}
    errors = sum(row_bit(off, on, THRESHOLD) != PATTERN[row] for row, (off, on) in rows.items())
    print(f"code_error = {abs(calibration['code'] - model.code)}")
    print(f"pattern_errors = {errors}")
    print(f"code = {calibration['code']}")
    print(f"code_model = {model.code}")
    for row, (off, on) in rows.items():
        print(f"count_off_row{row} = {off}")
        print(f"count_on_row{row} = {on}")
    print(f"status = {calibration['status']}")
    print(f"done_us = {(figures['t_done'] - figures['t_start']) * 1e6:.4f}")


if __name__ == "__main__":
    main()
