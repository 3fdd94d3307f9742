"""Leg current of the drive as rrm_top wires it, over every code at tt."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UNIT = 0.6e-6  # one leg unit at the host's 6 uA

DECK = """drive as wired in rrm_top
.lib {kit}/libs.tech/combined/sky130.lib.spice tt
.include {root}/spice/rrm_drive.spice
.param vdd=1.8
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vro ro_en 0 {{vdd}}
Vpd pd_n 0 {{vdd}}
Iref vdd ibias 6u
Vrbl rbl 0 0.9
Vrblb rblb 0 {{vdd}}
{sources}
{instance}
.control
set num_threads=1
let code = 0
dowhile code lt 32
{alters}
  op
  let i_rbl = -i(vrbl)
  echo "leg_current $&code $&i_rbl"
  let code = code + 1
end
.endc
.end
"""


def top_instance(name):
    lines = (ROOT / "spice/rrm_top.spice").read_text().splitlines()
    found = [line for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1, f"rrm_top has {len(found)} instances named {name}"
    return found[0]


def leg_currents(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A")
    assert kit.is_dir(), f"no kit at {kit}"
    sources = "\n".join(f"Vc{bit} code{bit} 0 0" for bit in range(5))
    alters = "\n".join(f"  let v{bit} = (floor(code/{1 << bit}) % 2)*1.8\n  alter vc{bit} dc=$&v{bit}"
                       for bit in range(5))
    deck = tmp_path / "drive.sp"
    deck.write_text(DECK.format(kit=kit, root=ROOT, sources=sources, alters=alters,
                                instance=top_instance("xdrive")))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    currents = {}
    for match in re.finditer(r"^leg_current (\d+) (\S+)$", result.stdout, re.M):
        currents[int(match.group(1))] = float(match.group(2))
    assert sorted(currents) == list(range(32)), "the deck did not print all 32 codes"
    return [currents[code] for code in range(32)]


def test_leg_current_rises_one_unit_a_code(tmp_path):
    current = leg_currents(tmp_path)
    assert 0.8 * 12 * UNIT < current[0] < 1.2 * 12 * UNIT, f"base leg draws {current[0] * 1e6:.3f} uA"
    for code in range(1, 32):
        step = current[code] - current[code - 1]
        assert 0.8 * UNIT < step < 1.2 * UNIT, \
            f"leg current moves by {step * 1e6:.3f} uA from code {code - 1} to code {code}, not one unit"
