# Drawn sensing stage

## Layout

The sensing PMOS (16/0.5, lvt, four fingers of 4 um) and NMOS (0.72/1) are stacked on one vertical axis with their gates in the same direction, the PMOS in the well above and the NMOS below. Their gate contact rows face each other across a 1.14 um channel and are joined on li at the cell's left edge, where rbl comes out on metal1. The PMOS's two inner contacts are sns and its three others vdd, so the two outer diffusions with their long edges sit on the supply and sns carries the least junction. The NOR and the three-input NAND of the wordline gate sit to the right and share vertical gate lines between their PMOS and NMOS rows. The NAND is one three-finger PMOS over one three-finger NMOS stack, with pd_n on the finger next to vss. Its finger pitch is stretched to 0.75 um so that a drain wire can pass between two gate contacts. The NOR's PMOS pair is one two-finger device, but its two NMOS have unequal widths (1 um on sns, 0.5 um on enb) and are drawn as separate devices. Their drains are joined on li across the diffusion gap, which sets the NOR's pitch to 1 um. The wiring uses li and metal1 only, and the wells and substrate are tied by full-width tap rows under the vdd and vss rails. An ntap column runs down the well's left edge into the vdd row beside the PMOS.

| Port | Metal | Place |
|---|---|---|
| rbl | metal1 | left edge, middle of the channel |
| sns | metal1 | lower track, between the inverter and the NOR |
| wlg | metal1 | upper track, over the NOR |
| pd_n, ro_en, wl_en | metal1 | upper track, over the NAND, left to right |
| vdd, vss | metal1 | top and bottom rails |

The cell is 85.0 um2. The DC trip below VDD, block alone, comes from `signoff run signoff/rrm_sense.toml` on the extracted cell (SIGNOFF PASS, DRC and LVS clean).

| DC trip below VDD (V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Extracted | 0.561 | 0.615 | 0.457 |

## Load on rbl

Extraction puts 2.35 fF of wiring on rbl (0.68 fF to sns, 1.03 fF to vdd, 0.64 fF to vss), from the same sign-off run. The charge that the stage itself takes from rbl, gates and wiring, is measured by the sense_spread bench and given in the note "Sensing stage: crowbar, delay to wlg and trip spread".

## Folding the sensing PMOS

The kit's models are binned on the finger width, so the schematic carries `nf=4` and the layout four fingers of the same width, and both views use the same bin. On an earlier 4 um device, two fingers of 2 um moved the DC trip by -4.5 mV at tt against one finger of 4 um.
