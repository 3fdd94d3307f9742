# Logic power

The logic idles for most of its life, so we gate its clock while busy is low. Only the start synchroniser (three flops) stays on the free clock. The kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1) gives run_clk from clk, enabled by busy, by the delayed busy until it has fallen, and by a start seen. The start seen is decoded from the synchroniser and held clear while busy, so a start during a run is still dropped.

Within a run, most registers load only at a few known cycles, so run_clk feeds little more than further gates:

| Gate | Clock | Enable | Registers |
|---|---|---|---|
| run_gate | clk | busy, busy_seen[1], start seen | timer[1:0] |
| timer_gate | run_clk | start seen, timer[1:0] at 0 outside IDLE | timer[5:2] |
| step_gate | run_clk | start seen, timer at 0 outside IDLE, WAIT, an unused state, busy_seen not yet following busy | state, window gate, count_run, busy, done, ro_en, wl_en, busy_seen |
| search_gate | step_clk | start seen, end of each READ | code, step, kind, both search counts and their flags, result_fast, silent |
| sample_gate | step_clk | start seen | row_q, window_q, target_q |
| result_gate | step_clk | end of the asserted READ | stored code, count_off, count_on, status |

Every gate below run_clk is enabled on exactly the cycles in which one of its registers loads, as the design review's RV13 reads the rule, so no register misses a load. The upper timer bits load at a start, at the end of a step and on a borrow from the two low bits. The sequencer and handshake registers load at a start, at the end of each step, in WAIT (count_run rises in its first cycle), and in the two cycles after each edge of busy, while busy_seen follows it. The gates below step_clk open on subsets of step_gate's enable, so their clock pins rest while step_clk does. The logic bench checks the trial codes of every case against the search rule.

Icarus has no model of the kit's cell, so `rtl/sim/dlclkp_model.sv` stands in for it in the logic bench, the RTL tests and the d_cosim image. Yosys takes the instance as the Liberty cell.

## Other changes for power

- The upper 11 counter bits ripple, each clocked by the fall of the bit below. They carry no clock for timing, and the count is read only while still.
- The window gate reaches the counter through one synchroniser flop on div_clk, where the architecture has two. The gate moves twice a window, and the flop has the rest of a div_clk period to settle before bit 0 samples it (7.6 ns of setup slack on that path at the slow corner and the 9.0 ns constraint). The second flop cost 4 uW over the asserted window. With one flop the last counted edge comes up to one div_clk period after the gate falls (note "Count of a slow divider").
- The window arithmetic sees the count only in READ, so it stays still while the counter runs.
- The stock clock tree used clkbuf_16 throughout, added dummy loads, and padded the free clock with eight delay buffers to match the latency behind the gate. Each of those buffers draws about 5 uW at 25 MHz, so the gated logic still drew 76 uW idle with clk running. The remaining trees are built of clkbuf_2, without dummy loads or insertion delay, and hold is repaired on the data paths.
- Only search_clk, sample_clk and result_clk have a tree. The other clock nets have few sinks or pulse seldom in a run, and are driven without one: clk from its pin (three synchroniser flops and run_gate), div_clk from its pin (gate_sync and bit 0), run_clk from run_gate (two timer flops and two gates), timer_clk and step_clk from their gates.

The wire load of clk and div_clk is charged by whatever drives the pin, so it is not in the figures below. For div_clk that is the analog divider, rrm_div. In the routed logic of 1b51b79 the div_clk net is about 8.7 fF at its pin (5.1 fF of wire and 3.4 to 3.7 fF of clock pins at tt, from `report_net` on the routed database and its SPEF), 2.7 uW at 96.2 MHz and 1.8 V. With the tree, as routed at f0ee961, the pin saw 6.6 fF (2.1 uW), so rrm_div carries about 0.7 uW more than before, outside the logic's figure. The wire from rrm_div to the logic's pin comes on top of both.

## How the figures are made

The flow bench simulates the routed netlist (`6_final.v`) in Icarus with the kit's cell models, unit delay on the flops. It records three phases and reads each record with `read_vcd` before `report_power` at tt. Every pin of the netlist is annotated from the record, and the bench fails if one is not. The phases are:

- the asserted window of a default run (window 2, target 128), from wl_en rising to wl_en falling (34 cycles), with div_clk at half the tt f_on (a constant of `flow/power_tb.sv`);
- 250 idle cycles after a run, with clk at 25 MHz;
- the same idle with clk held low.

OpenSTA gives every pin of a clock network the activity of its clock's period and ignores the record there, so a stopped or gated clock read as running. The power script therefore deletes the clocks once the record is read. The report then puts the clock buffers in its combinational group, and the totals are unaffected.

The old `power_uw` figure (834 uW) used default toggle rates with div_clk running all the time at its 9.9 ns constraint. It described no real operating point and has been dropped.

## Figures

All figures are at tt from the flow bench's simulation step. The first rows were made with div_clk at 88.5 MHz (the tt f_on of 177 MHz halved). The asserted ring at tt then moved to 192.4 MHz (note "Charge of an asserted cycle"), so `flow/power_tb.sv` runs div_clk at 96.2 MHz from 8ae46f7 on, and the flow's div_clk constraint is 9.0 ns.

| Design | Commit | div_clk (MHz) | Asserted window (uW) | Idle, clk running (uW) | Idle, clk stopped (nW) |
|---|---|---|---|---|---|
| No clock gate | 2c1d15d | 88.5 | 501.2 | 298.9 | 5.81 |
| Clock gates, stock tree | fd27046 | 88.5 | 452.8 | 75.8 | 5.60 |
| Ripple counter, still decision input, clkbuf_2 tree | 008f87e | 88.5 | 140.3 | 8.87 | 5.33 |
| Search registers on search_gate | 8a9f47c | 88.5 | 83.9 | 8.50 | 4.92 |
| Free clock without a tree | 5f117f8 | 88.5 | 79.7 | 3.76 | 4.91 |
| Same design, faster ring | 8ae46f7 | 96.2 | 82.2 | 3.76 | 4.90 |
| Step and timer gates, div_clk and run_clk without a tree | 6e01cf0 | 96.2 | 51.0 | 3.76 | 5.00 |
| Timer and step clocks without a tree | 33e575b | 96.2 | 49.3 | 3.76 | 4.97 |
| One synchroniser flop | 1b51b79 | 96.2 | 42.4 | 3.76 | 5.09 |

The runs were:

- 2c1d15d: `signoff sim signoff/readringmonitor.toml flow` at 2c1d15d, then the simulation step of `flow/run_flow.py` at 008f87e on its routed netlist.
- fd27046: `python3 flow/run_flow.py` at fd27046 (its own power step did not run), then the same simulation step on its routed netlist.
- 008f87e and 8a9f47c: `python3 flow/run_flow.py` on the tree of each commit.
- 5f117f8: `signoff sim signoff/readringmonitor.toml flow` at 5f117f8, which gave the same figures as `python3 flow/run_flow.py` on its tree.
- 8ae46f7: `signoff sim signoff/readringmonitor.toml flow` at 8ae46f7, and `python3 flow/run_flow.py` on the same design at f0ee961, which gave the same figures (82.196 uW).
- 6e01cf0, 33e575b and 1b51b79: `python3 flow/run_flow.py` on a copy of the tree of each commit.
- d769539, the design of 1b51b79 with comments changed: `signoff sim signoff/readringmonitor.toml flow` at d769539, which gave the same figures (42.358 uW, 3.7607 uW and 5.086 nW).

Every routed design of the table met the flow rows (0 violations, setup and hold slack positive at the slow and fast corners). At 1b51b79 and d769539 the worst setup slack is 7.49 ns and the worst hold slack 0.196 ns.

What each step bought:

- With clk stopped the logic draws its leakage, about 5 nW, in every version. Gating cannot change it.
- With clk running, the gates took idle from 299 uW to 76 uW, the smaller tree to 8.9 uW, and dropping the free clock's tree to 3.8 uW. That is the three synchroniser flops (about 1.0 uW each) and the run gate's clock pin (0.64 uW). The later steps left it there, because nothing below run_gate moves while idle.
- Over the asserted window, the gates alone saved 48 uW, since the window clocks every register that changes in a run. The smaller tree, the ripple counter and the still decision input saved 312 uW, search_gate another 56 uW and the free clock's tree 4 uW.
- At 96.2 MHz, step_gate and timer_gate took 11 sequencer and handshake flops and four timer bits off the every-cycle clock, and div_clk and run_clk lost their trees. Together that saved 31 uW. Dropping the trees of timer_clk and step_clk saved another 1.7 uW, and the second synchroniser flop 6.9 uW, of which 4.0 uW is the flop and the rest a different synthesis of the logic around it.

We also tried two changes that did not pay, each with `python3 flow/run_flow.py` on a copy of the tree of 1b51b79 with the change applied, and left both out:

- a timer whose upper bits count down on their own pulses without looking at the low bits, 46.8 uW;
- latches open only in READ between the counter and the decision logic, so that the running bits reach only the latches' D pins, 44.8 uW (43.8 uW with the timer change as well). The latches cost 1.1 uW, and the saving in the decision logic did not appear in that synthesis.

Between syntheses of nearly the same logic the combinational power moves by about 2 uW, so a step worth less than that cannot be seen in one run.

The planted case `tests/faults/clock_gate_enable_tied.patch` ties the run gate's enable on. On a patched copy of 5f117f8, `python3 flow/run_flow.py` gave 34.9 uW idle with clk running (85.7 uW over the asserted window, 5.04 nW with clk stopped), so the idle row catches it. With the gates of 1b51b79, the tied gate clocks only the two low timer bits and the clock pins of timer_gate and step_gate while idle. On a patched copy of e0b420b (the same design), `python3 flow/run_flow.py` gave 8.85 uW idle with clk running (53.9 uW over the asserted window, 4.83 nW with clk stopped), so the idle row still catches it, with less margin than before.

Nanoamp idle needs clk stopped. With clk running the logic draws about 3.8 uW, 2.1 uA from 1.8 V.

## Asserted window against its row

At 1b51b79 and d769539 the asserted window draws 42.4 uW against the row's 60 uW, 2.4 uW above the budget of 40 uW. By instance (`report_power -instances` on the asserted record of the routed netlist of 1b51b79), the split is about:

- 20.6 uW in the counter on div_clk: 7.9 uW in bit 0, 4.0 uW in gate_sync, 1.4 uW in bit 0's enable, and 7.4 uW in the ripple stages with their inverters;
- 13.8 uW in the sequencing on the reference clock: 3.1 uW in the start synchroniser, 2.5 uW in run_gate and the run_clk net, 4.5 uW in the six timer flops, 2.4 uW in the clock pins of timer_gate and step_gate, and 1.3 uW in the flops on step_clk;
- 6.9 uW in the combinational logic, 3.2 uW of it fed by the timer and 3.2 uW fed by the count or the search registers;
- 1.0 uW in the rest (other flops, gates and the remaining trees).

The budget counted about 47 fJ a flop each cycle. The counter's bit 0 and its synchroniser run at 96.2 MHz, and the timer, its gates and the start synchroniser at 25 MHz, so most of what is left is the clocking of flops that the window needs.
