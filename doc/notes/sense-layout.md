# Drawn sensing stage

## Layout

The sensing PMOS and NMOS are stacked on one vertical axis with their gates in the same direction, the PMOS in the well above and the NMOS below. Their gate contact rows face each other across a 1.14 um channel and are joined on li at the cell's left edge, where rbl comes out on metal1. The NOR and the NAND of the wordline gate sit to the right, each as one two-finger PMOS and one two-finger NMOS sharing a vertical gate line. The finger pitch of the gate devices is stretched to 0.75 um so that a drain wire can pass between two gate contacts. The wiring uses li and metal1 only, and the wells and substrate are tied by full-width tap rows under the vdd and vss rails.

| Port | Metal | Place |
|---|---|---|
| rbl | metal1 | left edge, middle of the channel |
| sns | metal1 | lower track, between the inverter and the NOR |
| wlg | metal1 | upper track, over the NOR |
| wl_en, ro_en | metal1 | upper track, over the NAND |
| vdd, vss | metal1 | top and bottom rails |

The cell is 57 um2 at the current sizes.

## Load on rbl

Extraction puts 0.96 fF of wiring on rbl at tt (0.19 fF to sns, 0.33 fF to vdd, 0.45 fF to vss). We measured the charge that rbl takes from a ramp source with the restoring block and the wordline driver's input as loads. Over the first 0.18 V below VDD the load is 6.6 fF in the schematic and 7.6 fF extracted. Averaged over a 0.9 V fall through the trip point it is 10.8 fF and 12.2 fF, because the rbl to sns coupling is multiplied by the inverter's gain near the trip point.

## Folding the sensing PMOS

The 4 um PMOS is drawn as one finger. Drawn as two fingers of 2 um, it moved the DC trip by -4.5 mV at tt (0.533 V against 0.537 V), because the kit's models are binned on the finger width. The fold makes the cell about 30% smaller. If the sizes grow and a fold is needed, the schematic should be given the same finger count so that both views use the same bin. We have not tried whether the schematic with nf matches the folded layout in LVS.
