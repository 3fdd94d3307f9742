import re
import subprocess
from pathlib import Path

import pytest

from readring import search_counts

ROOT = Path(__file__).parent.parent

@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    image = tmp_path_factory.mktemp("rtl") / "tb_rrm_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_rrm_ctrl",
                    str(ROOT / "tests/rtl/tb_rrm_ctrl.sv"), str(ROOT / "rtl/rrm_ctrl.sv"),
                    str(ROOT / "rtl/sim/dlclkp_model.sv")],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout


def test_bench_passes(bench_log):
    assert re.search(r"(?m)^logic failures = 0$", bench_log), bench_log[-2000:]


def test_replay_matches_the_logic(bench_log):
    windows, runs = [], 0
    for line in bench_log.splitlines():
        if match := re.match(r"window kind=(\d) code=(\d+) count=(\d+)", line):
            windows.append(tuple(map(int, match.groups())))
        elif match := re.match(r"run recal=(\d) window=(\d) target=(\d+) code=(\d+) count_off=(\d+) "
                               r"count_on=(\d+) status=(\d)", line):
            recal, window, target, code, count_off, count_on, status = map(int, match.groups())
            if recal:
                off = [(code_, count) for kind, code_, count in windows if kind in (0, 1)]
                result = search_counts(dict(off), target, window, count_on=windows[-1][2])
                assert result.trials == tuple(off)
                assert (result.code, result.count_off, result.status) == (code, count_off, status)
                runs += 1
            windows = []
    assert runs >= 8
