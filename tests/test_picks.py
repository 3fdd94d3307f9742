import re
from pathlib import Path

import pytest

from readring.ngspice import run

ROOT = Path(__file__).resolve().parents[1]
CALL = ".include $ROOT/benches/worst.inc"
SCALE = 1e-9

# PICKS THROUGH THE SHARED INCLUDE
# deck, names in the order the deck lists them, compared by magnitude
PICKS = [
    ("benches/supply_seq.sp", [f"ibl{index}" for index in range(1, 25)], False),
    ("benches/supply_seq.sp", ["ibl_ramp_b", "ibl_ramp_a1"], False),
    ("benches/supply_seq.sp", ["ivh1", "ivh2", "ivh3"], False),
    ("benches/supply_seq.sp", ["enh1", "enh2", "enh3"], False),
    ("benches/lvlshift.inc", ["t_hr", "t_hbf", "t_hf", "t_hbr"], False),
    ("benches/lvlshift.inc", ["ih_off1", "id_off1", "ih_on", "id_on", "ih_off2", "id_off2"], True),
    ("benches/blsw_ron.inc", ["ron_bl", "ron_blb"], False),
    ("benches/blsw_ron.inc", ["ron_max_bl", "ron_max_blb"], False),
    ("benches/leakage.sp", ["i_bl_low", "i_blb_low", "i_bl_high", "i_blb_high"], True),
]

# PICKS LEFT IN THEIR DECKS
# deck, figure, names, factor from the worst input to the figure
INLINE = [
    ("benches/rrm_blsw_alone.sp", "ron_kohm", ["ron_bl", "ron_blb"], 1e-3),
    ("benches/rrm_lvlshift_alone.sp", "flip", ["t_hr", "t_hbf", "t_hf", "t_hbr"], 1.0),
    ("benches/wldrv.sp", "wl_unsel_mv", ["unsel1", "unsel8", "unsel15"], 1e3),
]


def make_cases(count, magnitude):
    """Input values with the worst in every position, each with the value the pick must return."""
    for position in range(count):
        others = [1.0 + 0.5 * index for index in range(count - 1)]
        yield others[:position] + [40.0] + others[position:], 40.0

        # negative worst for a magnitude pick, a larger negative decoy for a signed one
        if magnitude:
            signed = [value * (-1) ** index for index, value in enumerate(others)]
            yield signed[:position] + [-40.0] + signed[position:], 40.0
        elif count > 1:
            values = others[:position] + [40.0] + others[position:]
            values[(position + 1) % count] = -90.0
            yield values, 40.0


def call_lines(deck, names):
    """The deck's own lines that set up one pick and include it."""
    lines = (ROOT / deck).read_text().splitlines()
    start = f"set worst_of = ( {' '.join(names)} )"
    found = [index for index, line in enumerate(lines) if line.strip() == start]
    assert len(found) == 1, f"{deck} has {len(found)} lines '{start}'"
    block = []
    for line in lines[found[0]:]:
        block.append(line.strip())
        if line.strip() == CALL:
            return block
        assert line.strip() == start or line.strip() == "set worst_abs", f"{deck}: '{line}' inside a pick call"
    raise AssertionError(f"{deck}: no '{CALL}' after '{start}'")


def inline_lines(deck, figure):
    """From 'let FIGURE =' up to the next blank, echo or meas line of the deck."""
    lines = [line.strip() for line in (ROOT / deck).read_text().splitlines()]
    found = [index for index, line in enumerate(lines) if re.match(rf"let {figure}\s*=", line)]
    assert found, f"{deck} has no 'let {figure} ='"
    block = []
    for line in lines[found[0]:]:
        if not line or line.startswith(("echo", "meas")):
            break
        block.append(line)
    return block


def run_cases(folder, names, lines, result, cases):
    """Runs the pick once per case in one deck and returns what it printed."""
    # ngspice -b exits with an error unless the deck runs an analysis
    deck = ["pick cases", "V1 1 0 1", "R1 1 0 1k", ".control", "op"]
    for number, (values, _) in enumerate(cases):
        deck.append(f"let {result} = 0")
        deck += [f"let {name} = {value * SCALE:g}" for name, value in zip(names, values)]
        deck += lines
        deck.append(f'echo "case{number} = $&{result}"')
    deck += [".endc", ".end", ""]
    path = folder / "pick.sp"
    path.write_text("\n".join(deck))
    return run(path, [f"case{number}" for number in range(len(cases))], timeout=60)


def check(printed, cases, factor, label):
    for number, (values, expected) in enumerate(cases):
        got = printed[f"case{number}"]
        want = expected * SCALE * factor
        assert got == pytest.approx(want, rel=1e-6), f"{label}, inputs {values}: got {got}, want {want}"


@pytest.mark.parametrize("deck, names, magnitude", PICKS, ids=[f"{deck}:{names[0]}" for deck, names, _ in PICKS])
def test_shared_pick(tmp_path, monkeypatch, deck, names, magnitude):
    monkeypatch.setenv("ROOT", str(ROOT))
    cases = list(make_cases(len(names), magnitude))
    printed = run_cases(tmp_path, names, call_lines(deck, names), "worst", cases)
    check(printed, cases, 1.0, deck)


@pytest.mark.parametrize("deck, figure, names, factor", INLINE, ids=[figure for _, figure, _, _ in INLINE])
def test_inline_pick(tmp_path, deck, figure, names, factor):
    cases = list(make_cases(len(names), False))
    printed = run_cases(tmp_path, names, inline_lines(deck, figure), figure, cases)
    check(printed, cases, factor, deck)


def test_every_call_is_listed():
    listed = {}
    for deck, _, _ in PICKS:
        listed[deck] = listed.get(deck, 0) + 1
    calls = {}
    for path in sorted((ROOT / "benches").iterdir()):
        if path.suffix not in (".sp", ".inc"):
            continue
        count = sum(line.strip() == CALL for line in path.read_text().splitlines())
        if count:
            calls[f"benches/{path.name}"] = count
    assert calls == listed


def test_cases_reject_wrong_picks():
    wrong = {
        "first": lambda values: values[0],
        "last": lambda values: values[-1],
        "signed largest": max,
        "largest magnitude": lambda values: max(abs(value) for value in values),
        "largest magnitude with its sign": lambda values: max(values, key=abs),
    }
    for count in (2, 3, 4, 24):
        for magnitude in (False, True):
            right = "largest magnitude" if magnitude else "signed largest"
            for name, pick in wrong.items():
                missed = [pick(values) != expected for values, expected in make_cases(count, magnitude)]
                assert any(missed) == (name != right), f"{name} on {count} {'magnitudes' if magnitude else 'values'}"
