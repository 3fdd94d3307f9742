# Logic power

The logic idles for most of its life, so we gate its clock while busy is low. Only the start synchroniser (three flops) stays on the free clock. The kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1) gives run_clk from clk, enabled by busy, by the delayed busy until it has fallen, and by a start seen. The start seen is decoded from the synchroniser and held clear while busy, so a start during a run is still dropped. Below run_clk, three more gates feed registers that load at known points:

| Gate | Enable | Registers |
|---|---|---|
| run_gate | busy, busy_seen[1], start seen | state, timer, window gate, count_run, busy, done, ro_en, wl_en, busy_seen |
| search_gate | start seen, end of each READ | code, step, kind, both search counts and their flags, result_fast, silent |
| sample_gate | start seen | row_q, window_q, target_q |
| result_gate | end of the asserted READ | stored code, count_off, count_on, status |

The search registers load only at a start and at the end of a READ, and search_gate is enabled on exactly those cycles, so every trial code still reaches the legs. The logic bench checks the trial codes of every case against the rule.

Icarus has no model of the kit's cell, so `rtl/sim/dlclkp_model.sv` stands in for it in the logic bench, the RTL tests and the d_cosim image. Yosys takes the instance as the Liberty cell.

## Other changes for power

- The upper 11 counter bits ripple, each clocked by the fall of the bit below. They carry no clock for timing, and the count is read only while still.
- The window arithmetic sees the count only in READ, so it stays still while the counter runs.
- The stock clock tree used clkbuf_16 throughout, added dummy loads, and padded the free clock with eight delay buffers to match the latency behind the gate. Each of those buffers draws about 5 uW at 25 MHz, so the gated logic still drew 76 uW idle with clk running. The tree is now built of clkbuf_2, without dummy loads or insertion delay, and hold is repaired on the data paths.
- The free clock has four sinks, so the clk pin drives them without a tree. Its wire load is charged by the host's clock driver and is not in the figures below.

## How the figures are made

The flow bench simulates the routed netlist (`6_final.v`) in Icarus with the kit's cell models, unit delay on the flops. It records three phases and reads each record with `read_vcd` before `report_power` at tt. Every pin of the netlist is annotated from the record, and the bench fails if one is not. The phases are:

- the asserted window of a default run (window 2, target 128), from wl_en rising to wl_en falling (34 cycles), with div_clk at 88.5 MHz, the tt f_on of 177 MHz halved (a constant of `flow/power_tb.sv`);
- 250 idle cycles after a run, with clk at 25 MHz;
- the same idle with clk held low.

OpenSTA gives every pin of a clock network the activity of its clock's period and ignores the record there, so a stopped or gated clock read as running. The power script therefore deletes the clocks once the record is read. The report then puts the clock buffers in its combinational group, and the totals are unaffected.

The old `power_uw` figure (834 uW) used default toggle rates with div_clk running all the time at its 9.9 ns constraint. It described no real operating point and has been dropped.

## Figures

All figures are at tt from the flow bench's simulation step. The first two rows reuse that step on the routed netlists of earlier flows.

| Design | Commit | Asserted window (uW) | Idle, clk running (uW) | Idle, clk stopped (nW) |
|---|---|---|---|---|
| No clock gate | 2c1d15d | 501.2 | 298.9 | 5.81 |
| Clock gates, stock tree | fd27046 | 452.8 | 75.8 | 5.60 |
| Ripple counter, still decision input, clkbuf_2 tree | 008f87e | 140.3 | 8.87 | 5.33 |
| Search registers on search_gate | 8a9f47c | 83.9 | 8.50 | 4.92 |
| Free clock without a tree | 5f117f8 | 79.7 | 3.76 | 4.91 |

The runs were:

- 2c1d15d: `signoff sim signoff/readringmonitor.toml flow` at 2c1d15d, then the simulation step of `flow/run_flow.py` at 008f87e on its routed netlist.
- fd27046: `python3 flow/run_flow.py` at fd27046 (its own power step did not run), then the same simulation step on its routed netlist.
- 008f87e and 8a9f47c: `python3 flow/run_flow.py` on the tree of each commit.
- 5f117f8: `signoff sim signoff/readringmonitor.toml flow` at 5f117f8, which gave the same figures as `python3 flow/run_flow.py` on its tree.

Every routed design of the table met the flow rows (0 violations, setup and hold slack positive at the slow and fast corners). At 5f117f8 the worst setup slack is 8.37 ns and the worst hold slack 0.150 ns.

What each step bought:

- With clk stopped the logic draws its leakage, about 5 nW, in every version. Gating cannot change it.
- With clk running, the gates took idle from 299 uW to 76 uW, the smaller tree to 8.9 uW, and dropping the free clock's tree to 3.8 uW. That is the three synchroniser flops (about 1.0 uW each) and the run gate's clock pin (0.64 uW).
- Over the asserted window, the gates alone saved 48 uW, since the window clocks every register that changes in a run. The smaller tree, the ripple counter and the still decision input saved 312 uW, search_gate another 56 uW and the free clock's tree 4 uW.

The planted case `tests/faults/clock_gate_enable_tied.patch` ties the run gate's enable on. On a patched copy of 5f117f8, `python3 flow/run_flow.py` gave 34.9 uW idle with clk running (85.7 uW over the asserted window, 5.04 nW with clk stopped), so the idle row catches it.

Nanoamp idle needs clk stopped. With clk running the logic draws about 3.8 uW, 2.1 uA from 1.8 V.

## Asserted window against its row

At 5f117f8 the asserted window draws 79.7 uW against the row's 60 uW (budget 40 uW), so the row is missed. By instance, from the same record, the split is about:

- 12 uW in the div_clk tree, a root and two leaves for three sinks at 88.5 MHz;
- 10 uW in the run_clk tree and 3.5 uW in the gates' clock pins;
- 21 uW in the counter: the two gate_sync flops and the lowest bit on div_clk, and the ripple stages;
- 24 uW in the flops of the reference domain that are clocked through the window, the 18 on run_clk (timer, state and handshake) and the three of the synchroniser;
- 8 uW in the rest.

The budget counted about 47 fJ a flop each cycle and left out the trees and the flops on div_clk. Further steps we see are a gate for the handshake flops (busy, done, ro_en, busy_seen), which change only at the start and at done, and a div_clk without a tree, whose wire load would then fall on rrm_div and belong in the analog figure.

The asserted ring at tt then moved to 192.4 MHz (note "Charge of an asserted cycle"), so `flow/power_tb.sv` now runs div_clk at 96.2 MHz and the flow's div_clk constraint is 9.0 ns. `signoff sim signoff/readringmonitor.toml flow` at commit 8ae46f7 gives 82.2 uW over the asserted window, 3.76 uW idle with clk running and 4.90 nW with clk stopped, with no violation and 7.48 ns of setup and 0.197 ns of hold slack. The asserted row stays missed and pending.
