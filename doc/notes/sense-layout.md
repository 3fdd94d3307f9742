# Drawn sensing stage

## Layout

The sensing PMOS and NMOS are stacked on one vertical axis with their gates in the same direction, the PMOS in the well above and the NMOS below. Their gate contact rows face each other across a 1.14 um channel and are joined on li at the cell's left edge, where rbl comes out on metal1. The NOR and the three-input NAND of the wordline gate sit to the right and share vertical gate lines between their PMOS and NMOS rows. The NAND is one three-finger PMOS over one three-finger NMOS stack, with pd_n on the finger next to vss. Its finger pitch is stretched to 0.75 um so that a drain wire can pass between two gate contacts. The NOR's PMOS pair is one two-finger device, but its two NMOS have unequal widths (1 um on sns, 0.5 um on enb) and are drawn as separate devices. Their drains are joined on li across the diffusion gap, which sets the NOR's pitch to 1 um. The wiring uses li and metal1 only, and the wells and substrate are tied by full-width tap rows under the vdd and vss rails.

| Port | Metal | Place |
|---|---|---|
| rbl | metal1 | left edge, middle of the channel |
| sns | metal1 | lower track, between the inverter and the NOR |
| wlg | metal1 | upper track, over the NOR |
| pd_n, ro_en, wl_en | metal1 | upper track, over the NAND, left to right |
| vdd, vss | metal1 | top and bottom rails |

The cell is 70.8 um2 at the current sizes. The DC trip on the extracted cell, block alone, is 0.537 V below VDD at tt, 0.585 V at ss_cold and 0.453 V at ff_hot.

## Load on rbl

Extraction puts 0.93 fF of wiring on rbl (0.19 fF to sns, 0.33 fF to vdd, 0.42 fF to vss). On the cell drawn before pd_n was added, we measured the charge that rbl takes from a ramp source with the restoring block and the wordline driver's input as loads. Over the first 0.18 V below VDD the load is 6.6 fF in the schematic and 7.6 fF extracted. Averaged over a 0.9 V fall through the trip point it is 10.8 fF and 12.2 fF, because the rbl to sns coupling is multiplied by the inverter's gain near the trip point. This ramp has not been rerun on the current cell, whose sensing inverter is unchanged but whose NOR puts a 1 um gate on sns in place of 0.5 um.

## Folding the sensing PMOS

The 4 um PMOS is drawn as one finger. Drawn as two fingers of 2 um, it moved the DC trip by -4.5 mV at tt (0.533 V against 0.537 V), because the kit's models are binned on the finger width. The fold makes the cell about 30% smaller. If the sizes grow and a fold is needed, the schematic should be given the same finger count so that both views use the same bin. We have not tried whether the schematic with nf matches the folded layout in LVS.
