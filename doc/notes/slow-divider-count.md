# Count of a slow divider

The logic reads a window's count two reference cycles after the gate falls. The
gate reaches the counter through one synchroniser flop on div_clk, so the last
counted edge can come up to one div_clk period after the gate falls. While
div_clk runs above 12.5 MHz (ring above 25 MHz) it arrives in time. Below that,
the count read is one edge short.

With the earlier two-stage synchroniser the limit was twice as high, 25 MHz on
div_clk (ring above 50 MHz). It was seen outside the logic bench, with the
model's ring slowed by a Q of four to eight times the typical one: the counts
were one below the model's lower bound, and code 31 with status 1 was still
reported right. The slowest calibrated ring runs near 100 MHz, so only a run
that already ends in status 1 is affected. We kept the logic's timing, because a
longer read would add cycles to every window. The bench's status-1 case runs its
divider at 43 MHz, inside the range where the count is exact.
