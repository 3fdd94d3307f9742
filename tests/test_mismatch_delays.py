"""The mismatch bench's averaged delays: the control lines it writes."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mismatch  # noqa: E402


def test_delay_runs_from_source_to_the_next_destination_edge():
    lines = mismatch.mean_delay("t_loop", "ta", "f_off", "sns", "pd_n").splitlines()
    assert "  let tfrom = ta + n/f_off" in lines
    assert "  meas tran t_from when v(xtop.sns)=$&vth rise=1 td=$&tfrom" in lines
    assert "  meas tran t_to when v(xtop.pd_n)=$&vth rise=1 td=$&t_from" in lines
    assert lines[-1] == "let t_loop = delay_sum/5"


def test_both_delays_land_in_the_deck_body():
    assert mismatch.BODY.count("{loop_time}") == 1 and mismatch.BODY.count("{wordline_start}") == 1
    assert mismatch.BODY.index("{loop_time}") < mismatch.BODY.index("* ASSERTED WINDOW") < mismatch.BODY.index("{wordline_start}")
