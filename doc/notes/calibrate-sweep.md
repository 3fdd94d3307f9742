# Frequency sweep of the calibrate bench

The calibrate bench replays the logic's search on a table of settled ring frequencies (run B) and compares the replay's code with the one that the logic chose in the whole circuit (run A). Run B swept all 32 codes at reltol 1e-4, which made it the longest run of the bench. It now sweeps only the codes that the replay can ask for.

## Codes that the replay can reach

Every trial window of run A gives us its code, read from the code bus at the gate opening, and the divider frequency at that code. We take the table to lie within 1 % of that frequency at each trial code. Between and beyond the trial codes we only assume that the frequency rises with the code, so a code's frequency is bounded by the nearest trial codes below and above it. With run A's opening and phase for each window, these bounds give a range of counts for every code in every window. The search tree is then walked from code 16, taking both branches wherever the range of counts straddles the target. The replay raises on any code outside the resulting set, so the bench fails rather than use a code that was never swept.

At tt and at ss_cold the reach of each calibration was exactly its own path of five codes. The trial frequencies of the logic runs were within 0.47 % of run B at tt and within 0.21 % at ss_cold.

## Settling after a code step

The ring settles from a code step with a time constant of about 100 ns at tt. After the step from 16 to 24 in run A, the first period was 5 % fast and the frequency was still about 0.5 % high halfway through the window. We therefore measure in two ways:

- Run A's frequency at a trial code is taken from the second half of the window and the two read cycles after it, while the code still holds.
- Run B enters every reached code through the two codes below it, so that each measured step is one code, as in the full sweep.

With the two lead-in codes, the reached codes came out within 0.01 % of the full sweep at tt.

## Overlap of run A and run B

Run B depends on run A's trials, so run A halts after the calibration (now at 5.05 us), writes its record and resumes. With a pool of two, run B started from that record while run A went on with the readback, which the table below shows. The bench now runs its decks one after another, so run B starts after run A ends and reads the record from run A's folder (note "CPU time of the benches").

| | tt, all codes | tt, reached codes | ss_cold, reached codes |
|---|---|---|---|
| Codes swept in run B | 32 | 17 (both calibrations) | 12 |
| Run A (s) | 386 | 370 | 319 |
| Run B (s) | 545 | 329 | 224 |
| Bench wall time (s) | 548 | 597 | 439 |

The tt run also carries the calibration to the lower target (244 s, in parallel with run A), which the other corners do not run.
