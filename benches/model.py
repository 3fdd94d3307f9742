"""Model of the read ring fitted to this corner's transistor tables, with its calibration replay."""
import json
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import replay, worst_replays  # noqa: E402
from model.fit import fit_asserted, fit_deasserted  # noqa: E402
from model.jitter import trip_jitter, window_share  # noqa: E402
from model.tables import read_cell, read_ring  # noqa: E402
from model.vcell import critical_vcell, sensitivity_at  # noqa: E402
from readring import sensitivity, window_cycles  # noqa: E402
from readring.ngspice import run  # noqa: E402
from readring.search import CLOCK_PERIOD, DEFAULT_WINDOW  # noqa: E402

ROOT = Path.cwd()
TARGET = 128
PHASES = np.arange(16) / 16
JITTER_SIGMAS = 3
LOW_VCELL = 0.9

DECKS = {
    "ring": ["spice/rrm_column.spice", "spice/rrm_top.spice", "benches/monitor_fixture.inc",
             "benches/model_ring.inc"],
    "cell": ["spice/rrm_column.spice", "benches/model_cell.inc"],
    "sense": ["benches/model_sense.inc"],
}
FIGURES = {
    "ring": ["trim_code", "trim_f_off", "trim_f_on", "i_unit"],
    "cell": [],
    "sense": ["sense_droop_v", "sense_gain", "sense_onoise_total"],
}


def write_deck(name, folder):
    """The corner's header and netlist, the parents and fixture, then the model deck's body with $ROOT filled in."""
    parts = [f"model {name} table", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    for path in DECKS[name]:
        if path.startswith("benches/model_"):
            parts.append((ROOT / path).read_text().replace("$ROOT", str(ROOT)))
        else:
            parts.append(f".include {ROOT / path}")
    deck = folder / name / "run.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text("\n".join(parts) + "\n")
    return deck


def simulate(name, folder):
    deck = write_deck(name, folder)
    figures = run(deck, FIGURES[name])
    return figures, deck.with_suffix(".log").read_text()


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    # the cell and sense decks take seconds, so they run after the ring on the same core
    ring_figures, ring_log = simulate("ring", folder)
    _, cell_log = simulate("cell", folder)
    sense_figures, _ = simulate("sense", folder)

    # FIT
    tables = read_ring(ring_log)
    cell = read_cell(cell_log)
    deasserted, residual = fit_deasserted(tables.off, ring_figures["i_unit"])
    ring, asserted_residual = fit_asserted(deasserted, tables.on)

    # JITTER, AN ESTIMATE FROM .NOISE OF THE SENSING STAGE
    trim_code = int(ring_figures["trim_code"])
    period_jitter = trip_jitter(sense_figures["sense_onoise_total"], sense_figures["sense_gain"],
                                sense_figures["sense_droop_v"], ring, trim_code)

    # CALIBRATION REPLAY
    replays = {}
    for window in range(4):
        length = window_cycles(window) * CLOCK_PERIOD
        share = JITTER_SIGMAS * window_share(period_jitter, ring.period(trim_code), length)
        replays[window] = worst_replays(ring, TARGET, window, PHASES, share)
    model_code = replay(ring, TARGET, 3, 0.5).code

    # CODE SPAN WITH Q MOVED BY A QUARTER EITHER WAY
    length = window_cycles(DEFAULT_WINDOW) * CLOCK_PERIOD
    share = JITTER_SIGMAS * window_share(period_jitter, ring.period(trim_code), length)
    moved = {name: worst_replays(replace(ring, q=factor * ring.q), TARGET, DEFAULT_WINDOW, PHASES, share)[0]
             for name, factor in (("low", 0.75), ("high", 1.25))}

    # AGREEMENT WITH THE TRANSISTORS
    transistor_sensitivity = sensitivity(ring_figures["trim_f_on"], ring_figures["trim_f_off"])
    model_sensitivity = ring.sensitivity(trim_code)
    low = critical_vcell(ring, cell, model_code)

    print(f"t_loop_ns = {ring.t_loop * 1e9:.4f}")
    print(f"q_fc = {ring.q * 1e15:.3f}")
    print(f"i_unit_ua = {ring.i_unit * 1e6:.4f}")
    print(f"i_cell_ua = {ring.i_cell * 1e6:.3f}")
    print(f"t_wl0_ps = {ring.t_wl0 * 1e12:.1f}")
    print(f"fit_residual_pct = {100 * residual:.3f}")
    print(f"asserted_residual_pct = {100 * asserted_residual:.3f}")
    print(f"jitter_estimate_ps = {period_jitter * 1e12:.4f}")
    for window, (error_run, time_run) in replays.items():
        print(f"count_error_w{window}_pct = {error_run.count_error_pct:.3f}")
        print(f"calibration_w{window}_us = {time_run.time * 1e6:.3f}")
    print(f"count_error_pct = {replays[DEFAULT_WINDOW][0].count_error_pct:.3f}")
    print(f"calibration_us = {replays[DEFAULT_WINDOW][1].time * 1e6:.3f}")
    print(f"model_code = {model_code}")
    for name, run in moved.items():
        print(f"code_q_{name} = {run.code}")
        print(f"count_error_q_{name}_pct = {run.count_error_pct:.3f}")
    print(f"trim_code = {trim_code}")
    print(f"sensitivity_model = {model_sensitivity:.4f}")
    print(f"sensitivity_transistors = {transistor_sensitivity:.4f}")
    print(f"sensitivity_error = {abs(model_sensitivity - transistor_sensitivity):.4f}")
    print(f"sensitivity_0v9 = {sensitivity_at(ring, cell, model_code, LOW_VCELL):.4f}")
    print(f"critical_found = {0 if low is None else 1}")
    print(f"critical_vcell_v = {min(v for v, _ in cell) if low is None else low:.3f}")

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "ring": {"t_loop": ring.t_loop, "q": ring.q, "i_unit": ring.i_unit, "i_cell": ring.i_cell,
                 "t_wl0": ring.t_wl0},
        "table_off": tables.off, "table_on": tables.on, "cell": cell,
        "trim": {"code": trim_code, "f_off": ring_figures["trim_f_off"], "f_on": ring_figures["trim_f_on"]},
        "jitter_s": period_jitter, "model_code": model_code,
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1))


if __name__ == "__main__":
    main()
