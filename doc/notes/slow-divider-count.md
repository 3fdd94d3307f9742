# Count of a slow divider

The logic reads a window's count two reference cycles after the gate falls. The
gate reaches the counter through a two-stage synchroniser on div_clk, so the last
counted edges can come up to two div_clk periods after the gate falls. While
div_clk runs above 25 MHz (ring above 50 MHz) they arrive in time. Below that,
the count read is one edge short.

This was seen outside the logic bench, with the model's ring slowed by a Q of
four to eight times the typical one: the counts were one below the model's lower
bound, and code 31 with status 1 was still reported right. The slowest calibrated
ring runs near 100 MHz, so only a run that already ends in status 1 is affected.
We kept the logic's timing, because a longer read would add cycles to every
window. The bench's status-1 case runs its divider at 43 MHz, inside the range
where the count is exact.
