# Logic power against its 30 uW budget

The plan budgets the logic at 30 uW in the datasheet, beside the analog
blocks' active power. The first run of the flow (`signoff sim ... flow`, at the
merge of the flow) reads 810 uW from OpenSTA at the typical corner, with clk at
25 MHz, div_clk running all the time at its 9.9 ns constraint and the data
inputs held still, as they are through a run. The split is about 557 uW in the
clock network, 234 uW in the flip-flops and 19 uW in the gates.

## Cause

The logic holds about 140 flip-flops on clk: the sampled pins, the stored code,
both kept search counts, the result and both output counts, each 12 bits wide.
At 25 MHz each costs about 1 uW of clock and internal power in
sky130_fd_sc_hd, and the stock clock-tree step builds the tree from the largest
clock buffer. The 30 uW of the plan was not derived from a cell count.

## Status

No row of the specification covers the logic's power, and the analog figure
(150 uW at tt) leaves it out by definition. The datasheet prints the flow's
figure beside the analog one. The figure is an upper estimate for a run, since
div_clk runs at about half its constraint at the calibrated code. Gating clk
while idle would remove the idle part, which matters more for a monitor that
runs only at start-up or on request. Neither change was made.

The clean-clone CI run of commit 8f476f4 reads 834 uW on the same settings,
after the start fix added two flip-flops.
