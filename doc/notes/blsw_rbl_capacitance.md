# Switch load on rbl over budget at 1 um length

## What we saw

With 6 um NMOS and 16 um PMOS at 1 um length the switch met 3 kOhm at both sizing points with 20% margin, but added 96 fF to rbl at the typical corner against a 60 fF budget.

## Cause

At 1 um length both devices add about 4 fF per um of width when on (gate, overlap and both junctions). At VDD 1.98 V and VDDH 2.97 V the NMOS is nearly off at VDD - 0.2 V, so the PMOS alone must reach 3 kOhm, which takes 12.5 um. Meeting 3 kOhm at ss_cold then needs another 5 um of NMOS. The least load that meets both points with no margin is about 71 fF, so the two budgets cannot both be met at this length.

## Fix

We cut the devices to 6 um and 14 um, which keeps at least 17% on-resistance margin (2.24 kOhm at ss_cold, 2.49 kOhm at the crossing). The load is now 66 to 72 fF over the corners. Part of the drop comes from the separate switch well, whose junctions now sit in series with the well capacitance rather than on vdd. At the minimum length of 0.5 um the conductance per unit load is almost four times higher, and about 2 um of NMOS with 7 um of PMOS would meet 2.5 kOhm at both points with roughly 25 fF. That change is open until the length is agreed.

## After the well keeper

Once a third device held each switch well at vdd while the switch is on (note "Short-window calibration three codes off at ss_cold"), the well no longer floats in series with the PMOS junctions, and the measured load rose to 80 to 89 fF over the corners. The row stays unmet.

## At 0.6 um length

The switch now uses 0.6 um with 3 um of NMOS and 9 um of PMOS, drawn as two fingers each, and adds 32 to 35 fF to rbl on the schematic and 40 fF extracted (note "Bitline switch length"). The row is met.
