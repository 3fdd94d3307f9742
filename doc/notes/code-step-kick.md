# Gate-line kick at a code step

The trim bench printed a 15-to-16 code step of 8.0% at tt, where the neighbouring steps were near 2%, and the calibrate bench at window 0 ended 2 codes from the model's choice (logic 19, model 17). Both came from the first window after a code change, which ran fast.

## Cause

A disabled leg sits with its drain switch open, so its 0.5/16 units are in deep triode with their drains at vss and their channels full. When the switch closes, the drains rise to rbl's level and the units saturate, and the gate charge that they no longer need goes onto the gate line. With 16 units switched at once the line rises by tens of millivolts, and the reference diodes take about 100 ns to pull it back.

We stepped the code from 0 to 16 in the whole monitor at tt (extracted switches, level shifter and sense, schematic drive) and measured the ring over three periods at a time after the step.

| Time after the step (ns) | 0 | 50 | 100 | 150 | 200 | 300 | 400 | settled |
|---|---|---|---|---|---|---|---|---|
| uncompensated (MHz) | 125.6 | 114.3 | 109.6 | 107.0 | 105.3 | 103.0 | 102.3 | 101.8 |
| compensated (MHz) | 115.8 | 101.2 | 101.5 | 101.8 | 101.6 | 101.7 | 101.8 | 101.8 |

The logic waits 2 cycles (80 ns) after a code change, so an uncompensated window 0 search step counts about 3% fast, more than the 2% code step near the tt code. A ring deck with every block as a schematic showed a much smaller kick (3% at the step), so the effect was first missed there.

## Fix

Each code bit drives a minimum inverter in the drive, and a MIM from the gate line to the inverted bit takes back about the charge that the leg gives. The MIMs scale with the leg weight (75 fF equivalent for leg 4). 55 fF left a 2% error 100 ns after the step and 150 fF overcompensated by 20%. The compensation is sized at tt, and the charge that a leg releases moves with the corner, so the other corners keep a smaller residue, which the calibrate bench at every corner shows.
