# Integration tolerance of the free-running ring

## What failed

The calibrate bench compares the code that the logic chooses in the whole circuit (run A) with a replay of the search on a frequency table, swept in the fixture without the logic (run B). Its first run at tt gave code 22 from the logic and code 19 from the replay. The two parted at the third window, where the replay counted 17 and run A 16. At every code, the ring of run B ran 1.7 % faster than the same ring in run A.

## Cause

Two effects added up. The released host bitline drivers of run A add junction and overlap capacitance to bl and blb, which the fixture did not have (0.9 %). The rest was integration error. At the default reltol of 1e-3 the fixture's ring came out 0.9 % fast, while the logic and clock events of run A kept its steps short and its frequency within 0.1 % of the value at reltol 1e-4. At window 0 one count is 6.25 % of the target and spans about 2.5 codes, so a shift of 1 % moves the count of any window that ends near a divider edge.

| Ring at code 16, tt | Frequency (MHz) |
|---|---|
| Fixture, reltol 1e-3 | 92.25 |
| Fixture with the released host drivers, reltol 1e-3 | 91.39 |
| The same, reltol 1e-4 | 90.60 |
| Run A, settled, before the first window | 90.57 |

## Fix

Run B now carries the released host drivers and the written row 3, and it runs at reltol 1e-4, which more than doubles its CPU time. After the change, the replay counted the same as run A in all five windows at tt and chose the same code. A bench that compares a ring measured in a quiet fixture with one measured beside the logic should use the tighter tolerance in the quiet one.

## The trim and power decks

With the latched restore, a copy of the power deck at the default reltol chose code 14 where the same deck at reltol 1e-4 read 96.5 MHz at code 16, and a 20 ps step limit agreed with 1e-4. The trim and power decks now run at reltol 1e-4, which costs them about 1.5 times the CPU. After that change, `signoff sim ... trim` and `... power` at tt both chose code 14 at 100.3 MHz, while a mismatch-style deck with the same netlist and header (no mismatch, code set once at 20 ns) read 93.4 MHz at code 14 at both tolerances. The mismatch bench runs at code 14, the trim bench's tt code.

## Decks run outside signoff

The 93.4 MHz came from the deck being run by hand with `ngspice -b`, outside signoff. signoff starts every ngspice run, those of command benches included, with its own start-up file, which sets `ngbehavior=hsa` for the kit's models. Without it the same deck reads 93.4 MHz deasserted and 156.2 MHz asserted at code 14, whatever the time step (0.02 to 0.1 ns), the time at which the code is set (20 ns or 0.9 us) or the number of alter and resume steps. With that start-up file copied beside the deck it reads 100.5 and 177.2 MHz, as the trim and power benches do (scratch decks on the netlist of commit 2c1d15d at tt). The schedule of a bench does not move the ring. A deck run by hand must use signoff's start-up file.
