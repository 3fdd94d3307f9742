"""Spread of the restore block's loop time over mismatch seeds, the block alone at one corner."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from mismatch import sample_header  # noqa: E402
from readring.ngspice import run  # noqa: E402

ROOT = Path.cwd()
SEEDS = range(101, 141)
WORKERS = 2                 # forty runs of a few CPU seconds
FIGURES = ["t_loop", "t_timer", "t_exit", "p_uw"]

# the host's 6 uA into the ten reference units of rrm_drive, so the timer sees the
# reference's own mismatch as it does in the ring
REFERENCE = "\n".join(
    f"XMREF{k} ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58"
    for k in range(10))

# sns is a source: two trips 10 ns apart, each 0.5 ns wide, as fast as the sensing stage's
# rise at tt. The second period is measured, so the first sets the latch's state.
BODY = """
Vdd vdd 0 {vdd}
Iref vdd ibias 6u
Vro ro_en 0 {vdd}
Vsns sns 0 pwl(0 0 2n 0 2.1n {vdd} 2.6n {vdd} 3n 0 12n 0 12.1n {vdd} 12.6n {vdd} 13n 0)
xrestore sns ro_en ibias pd_n clk_ro snsb vdd 0 rrm_restore
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 5p 22n
let vth = v(vdd)[0]/2
let vstart = v(vdd)[0] - 0.1

* LOOP TIME
* from sns at half VDD to the end of the precharge, split at the timer's trip (a3)
meas tran t_sns when v(sns)=$&vth rise=1 td=11n
meas tran t_a2 when v(xrestore.a2)=$&vstart fall=1 td=11n
meas tran t_a3 when v(xrestore.a3)=$&vth rise=1 td=11n
meas tran t_end when v(pd_n)=$&vth rise=1 td=11n
let t_loop = t_end - t_sns
let t_timer = t_a3 - t_a2
let t_exit = t_end - t_a3
echo "t_loop = $&t_loop"
echo "t_timer = $&t_timer"
echo "t_exit = $&t_exit"

* SUPPLY
* one 10 ns period, the host's 6 uA left out
meas tran i_vdd avg i(vdd) from=12n to=22n
let p_uw = (-i_vdd - 6e-6)*v(vdd)[0]*1e6
echo "p_uw = $&p_uw"
.endc
.end
"""


def simulate(seed):
    folder = Path(os.environ["SIGNOFF_DIR"]) / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header = sample_header(seed, folder)
    deck = folder / "run.sp"
    deck.write_text("\n".join([
        f"restore spread sample {seed}",
        f".include {header}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        REFERENCE,
        BODY,
    ]))
    return run(deck, FIGURES)


def main():
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(simulate, SEEDS))
    figures = {name: np.array([r[name] for r in results]) for name in FIGURES}
    if np.unique(np.round(figures["t_loop"], 15)).size < len(results):
        raise SystemExit("mismatch samples repeat, so the seeds did not take")
    print(f"t_loop_mean_ns = {figures['t_loop'].mean() * 1e9:.4f}")
    for name in ("t_loop", "t_timer", "t_exit"):
        print(f"{name}_sigma_ps = {figures[name].std(ddof=1) * 1e12:.2f}")
    print(f"p_restore_uw = {figures['p_uw'].mean():.3f}")

if __name__ == "__main__":
    main()
