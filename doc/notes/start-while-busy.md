# Start in the last cycles of a run

## Failure

The logic bench started a run, then raised start again half a cycle before done
(case `restart_last_w0_t128`). The logic ran a second calibration straight after
the first: 2 runs and 8 windows where one run was requested. A start while busy
must be ignored.

## Cause

start passes a two-flop synchroniser before the sequencer sees its edge. An edge
that reaches the pin in the last two cycles of busy leaves the synchroniser
after done, when the sequencer is idle again and takes it as a new request. The
earlier restart cases of the bench sit 8 and more cycles before done, where the
sequencer is still busy and drops the edge.

## Fix

busy is delayed by two flops beside the pin, and an edge is taken only when busy
was low as it reached the pin. The bench keeps the case. With the fix, the logic
bench reports 0 failures in 396 checks; without it, 9 failures, all from this case
(both runs of `python3 benches/logic.py`, before the fix applied to a copy).
