"""Sensitivity against DC read current over fixed mismatch seeds, at one fixed code."""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from readring import r_squared, sensitivity  # noqa: E402
from readring.ngspice import run  # noqa: E402

ROOT = Path.cwd()
SEEDS = range(101, 121)
CODE = 14                   # fixed code of the set, a few codes above the tt code
WORKERS = 2                 # twenty runs of one to one and a half CPU minutes

BODY = """
.control
set num_threads=1
let vhi = @vdd[dc]
let vth = vhi/2

* ENABLE AT THE FIXED CODE
* ro_en, busy and the code are set before the operating point, which then holds the mirror's
* gate line at its settled value with the kick done, so the ring runs from t = 0
alter vro dc=$&vhi
alter vbusy dc=$&vhi
{code_lines}
stop when time = 300n
stop when time = 600n
tran 0.1n 700n

* DEASSERTED WINDOW
meas tran ta when v(xtop.clk_ro)=$&vth rise=1 td=50n
meas tran tb when v(xtop.clk_ro)=$&vth rise=21 td=50n
let f_off = 20/(tb - ta)

* LOOP TIME
* from the trip to the end of the next precharge, over five periods
{loop_time}
* ASSERTED WINDOW
alter vwl dc=$&vhi
resume
meas tran tc when v(xtop.clk_ro)=$&vth rise=1 td=350n
meas tran td when v(xtop.clk_ro)=$&vth rise=41 td=350n
let f_on = 40/(td - tc)

* WORDLINE START
* from the end of the precharge to wl0 at half VDD, over five periods
{wordline_start}
* DC READ CURRENT
* monitor off, host wordline on row 0 and bl held at VDD by the host driver
alter vro dc=0
alter vwl dc=0
alter vwh dc=$&vhi
alter rblh 10
resume
let iblh = -i(vblh)
meas tran i_read avg iblh from=660n to=700n
echo "f_off = $&f_off"
echo "f_on = $&f_on"
echo "i_read = $&i_read"
echo "t_loop = $&t_loop"
echo "t_wl0 = $&t_wl0"

* RUN TIME
let run_stop = time[length(time) - 1]
echo "run time simulated $&run_stop s"
shell sh {cpu_time}
.endc
.end
"""


def mean_delay(name, first, frequency, source, destination):
    """Control lines that average, over five periods from the edge at first, the delay from a
    rising edge of source to the next rising edge of destination into the variable name."""
    return "\n".join([
        "let delay_sum = 0",
        "let n = 0",
        "dowhile n lt 5",
        f"  let tfrom = {first} + n/{frequency}",
        f"  meas tran t_from when v(xtop.{source})=$&vth rise=1 td=$&tfrom",
        f"  meas tran t_to when v(xtop.{destination})=$&vth rise=1 td=$&t_from",
        "  let delay_sum = delay_sum + t_to - t_from",
        "  let n = n + 1",
        "end",
        f"let {name} = delay_sum/5",
        "",
    ])


def sample_header(seed, folder):
    """The corner's header with mismatch on and this sample's seed.

    A .param or .option given after the header's include does not reach the device models, which
    read MC_MM_SWITCH when they are included, so the two lines are replaced in a copy instead.
    """
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    switch = re.compile(r"^\.param MC_MM_SWITCH=0\s*$", re.M)
    option = re.compile(r"^\.option seed=\d+\s*$", re.M)
    if len(switch.findall(text)) != 1 or len(option.findall(text)) != 1:
        raise SystemExit("the corner header has no single MC_MM_SWITCH and seed line to set")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    text = option.sub(f".option seed={seed}", text)
    path = folder / "header.spice"
    path.write_text(text)
    return path


def deck_text(seed, folder):
    header = sample_header(seed, folder)
    netlist = os.environ["SIGNOFF_NETLIST"]
    code_lines = "\n".join(f"alter vc{bit} dc={'$&vhi' if CODE >> bit & 1 else '0'}" for bit in range(5))
    parts = [
        f"mismatch sample {seed}",
        f".include {header}",
        ".param vcell=1.8",
        f".include {netlist}",
        f".include {ROOT / 'spice/rrm_column.spice'}",
        f".include {ROOT / 'spice/rrm_top.spice'}",
        f".include {ROOT / 'benches/monitor_fixture.inc'}",
        ".option method=gear reltol=1e-4 klu",
        ".save v(xtop.clk_ro) v(xtop.sns) v(xtop.pd_n) v(xtop.wl0) i(vblh)",
        BODY.replace("{code_lines}", code_lines)
        .replace("{loop_time}", mean_delay("t_loop", "ta", "f_off", "sns", "pd_n"))
        .replace("{wordline_start}", mean_delay("t_wl0", "tc", "f_on", "pd_n", "wl0"))
        .replace("{cpu_time}", str(ROOT / "benches/cpu_time.sh")),
    ]
    return "\n".join(parts)


def simulate(seed):
    folder = Path(os.environ["SIGNOFF_DIR"]) / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(deck_text(seed, folder))
    return run(deck, ["f_off", "f_on", "i_read", "t_loop", "t_wl0"])


def main():
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(simulate, SEEDS))
    f_off = np.array([r["f_off"] for r in results])
    f_on = np.array([r["f_on"] for r in results])
    current = np.array([r["i_read"] for r in results])
    loop = np.array([r["t_loop"] for r in results])
    start = np.array([r["t_wl0"] for r in results])
    values = sensitivity(f_on, f_off)
    if np.unique(np.round(current, 12)).size < len(results):
        raise SystemExit("mismatch samples repeat, so the seeds did not take")
    with open(Path(os.environ["SIGNOFF_DIR"]) / "samples.csv", "w") as table:
        table.write("seed,f_off_hz,f_on_hz,i_read_a,t_loop_s,t_wl0_s,sensitivity\n")
        for seed, row in zip(SEEDS, zip(f_off, f_on, current, loop, start, values)):
            table.write(f"{seed},{row[0]:.6e},{row[1]:.6e},{row[2]:.6e},{row[3]:.6e},{row[4]:.6e},{row[5]:.6f}\n")
    print(f"r_squared = {r_squared(values, current):.4f}")
    print(f"sensitivity_mean = {values.mean():.4f}")
    print(f"sensitivity_sigma = {values.std(ddof=1):.4f}")
    print(f"i_read_mean_ua = {current.mean() * 1e6:.3f}")
    print(f"i_read_sigma_ua = {current.std(ddof=1) * 1e6:.3f}")
    print(f"i_read_sigma_pct = {100 * current.std(ddof=1) / current.mean():.3f}")
    print(f"f_off_sigma_pct = {100 * f_off.std(ddof=1) / f_off.mean():.3f}")
    print(f"f_on_sigma_pct = {100 * f_on.std(ddof=1) / f_on.mean():.3f}")
    print(f"t_loop_mean_ns = {loop.mean() * 1e9:.4f}")
    print(f"t_loop_sigma_ps = {loop.std(ddof=1) * 1e12:.2f}")
    print(f"t_wl0_mean_ps = {start.mean() * 1e12:.2f}")
    print(f"t_wl0_sigma_ps = {start.std(ddof=1) * 1e12:.2f}")


if __name__ == "__main__":
    main()
