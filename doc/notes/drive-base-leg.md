# Base leg wider than twelve units

## What fails

The drive's leg current at code 16 should be 28 units of 0.5 uA, or 14 uA. On the schematic it is 15.58 uA at tt, 16.50 uA at ss_cold and 14.74 uA at ff_hot (bench `benches/rrm_drive_alone.sp`, rbl at VDD - 0.3 V, 5 uA of bias). The drawn block gives 13.93 to 13.99 uA at the same corners.

## Cause

The base leg XMBASE is one nfet_01v8 of w=6 l=16. The kit's models are binned on the finger width, and a 6 um finger falls in another bin than the 0.5 um units of the mirror. With code 0 at tt the base leg alone carries 7.65 uA instead of 6.0 uA (27% over), while leg 4's sixteen units carry 7.99 uA as they should. Drain voltage is not the cause, because moving rbl from 1.5 V to 0.94 V changes the code-16 current by only 0.4%.

## Fix

Give XMBASE twelve fingers, so that each is a 0.5 um unit:

    XMBASE rbl ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 nf=12 ad=1.74 as=1.74 pd=12.58 ps=12.58

With this line in a scratch copy of `spice/rrm_drive.spice`, the code-16 current is 13.96 uA at tt, 14.13 uA at ss_cold and 13.81 uA at ff_hot, and the drawn block still matches it in LVS. Twelve separate w=0.5 devices would serve as well. The whole monitor's calibrated codes will move up by about three, because the deasserted ring runs about 10% slower at a given code. The trim results in the README should be rerun after the change.
