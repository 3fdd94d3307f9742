"""Active and power-down power of the monitor, the total and each block on its own supply.

The deck is benches/power.sp. Each block instance of rrm_top is fed through a 0 V probe on each
supply pin, in a copy of rrm_top written to the run folder, so the product netlist stays as it is.
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from readring.ngspice import run  # noqa: E402

ROOT = Path.cwd()
SUPPLIES = ("vdd", "vddh", "vcell")
TOP_INCLUDE = ".include $ROOT/spice/rrm_top.spice"
ACTIVE_MARK = "* ACTIVE SPLIT\n"
DOWN_MARK = "* POWER-DOWN SPLIT\n"


def probed_top(text):
    """rrm_top with a 0 V source between each supply and each instance's supply pin.

    Returns the netlist and the (instance, supply) pairs, in netlist order.
    """
    body = re.search(r"^\.subckt rrm_top .*?^\.ends[^\n]*", text, re.M | re.S)
    if body is None:
        raise SystemExit("spice/rrm_top.spice has no rrm_top subcircuit")
    lines, probes = [], []
    for line in body.group(0).splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            name = words[0].lower()
            for pin, word in enumerate(words[1:-1], 1):
                if word in SUPPLIES:
                    words[pin] = f"{word}_{name}"
                    if (name, word) not in probes:
                        probes.append((name, word))
            line = " ".join(words)
        lines.append(line)
    if not probes:
        raise SystemExit("no block of rrm_top has a supply pin")
    sources = [f"vp_{name}_{net} {net} {net}_{name} 0" for name, net in probes]
    lines[-1:-1] = ["* SUPPLY PROBES"] + sources
    return "\n".join(lines) + "\n", probes


def split_lines(probes):
    """Measures of each block's power over the asserted window and its power-down current."""
    blocks = sorted({name for name, _ in probes}, key=[name for name, _ in probes].index)
    active, down = [], []
    for block in blocks:
        nets = [net for name, net in probes if name == block]
        power = " + ".join(f"v({net})*i(v.xtop.vp_{block}_{net})" for net in nets)
        current = " + ".join(f"i(v.xtop.vp_{block}_{net})" for net in nets)
        label = block[1:]
        active += [f"let p_{label} = {power}",
                   f"meas tran p_{label}_avg avg p_{label} from=$&tstart to=$&tend",
                   f"let p_{label}_uw = p_{label}_avg*1e6",
                   f'echo "p_{label}_uw = $&p_{label}_uw"']
        down += [f"let i_{label} = {current}",
                 f"meas tran i_{label}_avg avg i_{label} from=$&t_down to=$&t_end",
                 f"let i_{label}_na = i_{label}_avg*1e9",
                 f'echo "i_down_{label}_na = $&i_{label}_na"']
    return active, down, [f"p_{name[1:]}_uw" for name in blocks] + [f"i_down_{name[1:]}_na" for name in blocks]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    top, probes = probed_top((ROOT / "spice/rrm_top.spice").read_text())
    (folder / "rrm_top_probed.spice").write_text(top)
    deck = (ROOT / "benches/power.sp").read_text()
    if deck.count(TOP_INCLUDE) != 1 or deck.count(ACTIVE_MARK) != 1 or deck.count(DOWN_MARK) != 1:
        raise SystemExit("benches/power.sp lacks its top include or its split marks")
    active, down, names = split_lines(probes)
    title, rest = deck.split("\n", 1)
    rest = rest.replace(TOP_INCLUDE, f".include {folder / 'rrm_top_probed.spice'}")
    rest = rest.replace(ACTIVE_MARK, ACTIVE_MARK + "\n".join(active) + "\n")
    rest = rest.replace(DOWN_MARK, DOWN_MARK + "\n".join(down) + "\n")
    rest = rest.replace("$ROOT", str(ROOT))
    text = "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                      ".option num_threads=1", rest])
    (folder / "power_run.sp").write_text(text)
    figures = run(folder / "power_run.sp", ["code", "active_uw", "powerdown_na", "f_on_mhz"] + names)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    # what the blocks do not draw is the host's bias source, which the fixture feeds from vdd
    blocks = sum(value for name, value in figures.items() if name.startswith("p_"))
    print(f"p_host_bias_uw = {figures['active_uw'] - blocks:.6g}")
    for name, value in cycle_charges(figures, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.6g}")


def cycle_charges(figures, vdd):
    """Charge a block draws in one asserted cycle, in fC, from its power and the asserted ring."""
    if not figures["f_on_mhz"] > 0:
        raise SystemExit("the asserted window has no ring frequency")
    scale = 1e3 / (vdd * figures["f_on_mhz"])
    return {f"q_{name[2:-3]}_fc": value * scale for name, value in figures.items()
            if name.startswith("p_") and name.endswith("_uw")}


if __name__ == "__main__":
    main()
