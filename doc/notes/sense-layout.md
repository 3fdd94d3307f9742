# Drawn sensing stage

## Layout

The sensing PMOS (16/0.5, lvt) and NMOS (1.2/2) are stacked on one vertical axis with their gates in the same direction, the PMOS in the well above and the NMOS below. Their gate contact rows face each other across a 1.14 um channel and are joined on li at the cell's left edge, where rbl comes out on metal1. The NOR and the three-input NAND of the wordline gate sit to the right and share vertical gate lines between their PMOS and NMOS rows. The NAND is one three-finger PMOS over one three-finger NMOS stack, with pd_n on the finger next to vss. Its finger pitch is stretched to 0.75 um so that a drain wire can pass between two gate contacts. The NOR's PMOS pair is one two-finger device, but its two NMOS have unequal widths (1 um on sns, 0.5 um on enb) and are drawn as separate devices. Their drains are joined on li across the diffusion gap, which sets the NOR's pitch to 1 um. The wiring uses li and metal1 only, and the wells and substrate are tied by full-width tap rows under the vdd and vss rails. The PMOS is one 16 um finger, which puts the bottom of the well more than 15 um from the vdd tap row (LU.3), so an ntap column runs down the well's left edge into that row.

| Port | Metal | Place |
|---|---|---|
| rbl | metal1 | left edge, middle of the channel |
| sns | metal1 | lower track, between the inverter and the NOR |
| wlg | metal1 | upper track, over the NOR |
| pd_n, ro_en, wl_en | metal1 | upper track, over the NAND, left to right |
| vdd, vss | metal1 | top and bottom rails |

The cell is 204.1 um2 at the current sizes, most of it the tall well beside the logic. The DC trip below VDD, block alone, comes from `signoff run signoff/rrm_sense.toml` on the extracted cell and from `signoff sim signoff/rrm_sense.toml sense_alone --schematic` on the schematic.

| DC trip below VDD (V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Extracted | 0.564 | 0.625 | 0.453 |
| Schematic | 0.564 | 0.624 | 0.453 |

## Load on rbl

Extraction puts 2.00 fF of wiring on rbl (0.56 fF to sns, 0.72 fF to vdd, 0.72 fF to vss), from the same sign-off run. On the cell drawn before pd_n was added, with the earlier 4/0.35 PMOS and 0.42/1 NMOS, we measured the charge that rbl takes from a ramp source with the restoring block and the wordline driver's input as loads. Over the first 0.18 V below VDD the load is 6.6 fF in the schematic and 7.6 fF extracted. Averaged over a 0.9 V fall through the trip point it is 10.8 fF and 12.2 fF, because the rbl to sns coupling is multiplied by the inverter's gain near the trip point. This ramp has not been rerun on the current cell. Its sensing pair has nearly six times the gate area of the earlier one (10.4 um2 against 1.8 um2), so these loads are well below the present ones.

## Folding the sensing PMOS

The 16 um PMOS is drawn as one finger, as in the schematic. On the earlier 4 um device, two fingers of 2 um moved the DC trip by -4.5 mV at tt (0.533 V against 0.537 V), because the kit's models are binned on the finger width. Four fingers of 4 um would bring the cell back near its earlier height and remove the ntap column, but only if the schematic carries `nf=4` as well, so that both views use the same bin. The drive's base leg shows that LVS matches a schematic device with nf against the same number of drawn fingers.
