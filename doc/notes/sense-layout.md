# Drawn sensing stage

## Layout

The sensing PMOS (16/0.5, lvt, four fingers of 4 um) and NMOS (0.72/1) are stacked on one vertical axis with their gates in the same direction, the PMOS in the well above and the NMOS below. Their gate contact rows face each other across a 1.14 um channel and are joined on li at the cell's left edge, where rbl comes out on metal1. The PMOS's two inner contacts are sns and its three others vdd, so the two outer diffusions with their long edges sit on the supply and sns carries the least junction. The wiring uses li and metal1 only, and the wells and substrate are tied by full-width tap rows under the vdd and vss rails. An ntap column runs down the well's left edge into the vdd row beside the PMOS.

| Port | Metal | Place |
|---|---|---|
| rbl | metal1 | left edge, middle of the channel |
| sns | metal1 | lower track, at the inverter's right edge |
| vdd, vss | metal1 | top and bottom rails |

The wordline gate has moved into the wordline driver's enable gate (note "Charge of an asserted cycle"), so the cell holds the sensing pair alone. The cell is 37.7 um2. The DC trip below VDD, block alone, comes from `signoff run signoff/rrm_sense.toml` on the extracted cell (SIGNOFF PASS, DRC and LVS clean).

| DC trip below VDD (V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Extracted | 0.561 | 0.614 | 0.457 |

## Load on rbl

Extraction put 2.35 fF of wiring on rbl (0.68 fF to sns, 1.03 fF to vdd, 0.64 fF to vss) in the sign-off run of commit f155811, when the cell still held the wordline gate. The cell without it extracts 6.96 fF of wiring in all and was not split by net again. The charge that the stage itself takes from rbl, gates and wiring, is measured by the sense_spread bench and given in the note "Sensing stage: crowbar, delay to wlg and trip spread".

## Folding the sensing PMOS

The kit's models are binned on the finger width, so the schematic carries `nf=4` and the layout four fingers of the same width, and both views use the same bin. On an earlier 4 um device, two fingers of 2 um moved the DC trip by -4.5 mV at tt against one finger of 4 um.
