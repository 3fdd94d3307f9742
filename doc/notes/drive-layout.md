# Drawn leg driver

## Layout

The 41 matched units (10 reference diodes and the 31 units of legs 0 to 4) are placed as one row of 0.5/16 devices, stacked along their width at a 1 um pitch with their channels side by side. A dummy unit with drain, source and gate at vss closes each end of the row, so LVS drops both as shorted dummies. The row order is the list `row_order` at the top of `layout/rrm_drive.tcl`. Every group is placed symmetrically about the middle slot, so each centroid sits at the row's centre, and the script stops if an edited order breaks that.

| Slots from the bottom | Groups |
|---|---|
| 0 and 42 | dummies |
| 21 | leg 0 |
| 1 to 20, mirrored in 22 to 41 | `4 R 3 4 2 4 R 3 4 1 4 R 3 4 2 4 R 3 4 R` |

The gates of the active units are one poly sheet (ibias), with the field between units filled. It is contacted beside the middle unit, out past the drain ends. Sources run to a 2 um metal1 vss bar on the left over a tap column. Each drain leaves to the right on its own metal1 strip and drops onto one of six metal2 buses (ibias at the left, then leg0 to leg4 at a 1.2 um pitch) that run along the row. The reference drains join the ibias bus, and the leg buses run down to their switches.

The base leg is twelve more units of the same cell below the row, with their drains joined on one metal1 strip to rbl. The rbl MIM (XCQ, 4 by 4 um) sits over them. Its top plate leaves on metal4 to an rbl via stack above the plate, and its bottom plate is tied to the vss bar on metal3.

The switches, the clamp, the enable inverter, the keeper and the precharge form a strip at the bottom with an nmos row, a pmos row in its own well and tap rows on both sides. Each switch's source sits under its leg bus, so the bus lands on it with a stacked via. The switch drains, the precharge drain and the base leg's drain meet on one metal2 line under the nmos row, so rbl stays on metal1 and metal2 except for the MIM's plate. The clamp shares one gate line with the keeper, and the enable inverter drives it on metal1. A second tap column sits beside the drain ends, because the left column is more than 15 um from them (LU.2).

| Port | Metal | Place |
|---|---|---|
| rbl | metal1 | base leg's drain strip |
| ibias | metal2 | ibias bus, at the top of the row |
| code0 to code4 | metal1 | gate pads of the switches, in the strip |
| pd_n, ro_en | metal1 | gate pads of the precharge and the enable inverter |
| rblb | metal1 | keeper drain |
| vdd | metal1 | strip's ntap rail |
| vss | metal1 | left bar |

## Code-step compensation

The five code-step inverters (XMCI0 to XMCI4) form a second pmos row on the strip's vdd rail, with their nmos row and a vss tap strip above it. They fill the field under the leg buses beside the base leg, so they cost no area. Each inverter's gate lies under its own leg bus. Its code input is taken from the switch's gate pad and crosses the vdd rail on metal2 in the gap left of the bus, and its codeb output climbs to metal3 in the gap on the right.

The five MIMs (XCK0 to XCK4) are stacked in one column over the leg row, smallest at the bottom, with their capm right edges aligned 0.5 um inside the units' gate ends. They are placed rotated by 180 degrees, so each bottom plate's via3 strip faces away from the buses. Their capm outlines are 1.6 um apart, because a bottom plate must stay 1.34 um clear of any other capm (capm.11). Each top plate leaves to the right on a metal4 stub to a metal4 spine over the ibias bus, and the spine drops onto the bus at the middle slot, between the two gate line taps. Each codeb runs on metal3 from its inverter up the gap beside its leg bus and turns left into its bottom plate, so no two codeb lines cross.

| MIM | Code bit | w = l (um) | Top plate | Bottom plate |
|---|---|---|---|---|
| XCK0 | 0 | 1.35 | ibias | codeb0 |
| XCK1 | 1 | 1.98 | ibias | codeb1 |
| XCK2 | 2 | 2.88 | ibias | codeb2 |
| XCK3 | 3 | 4.14 | ibias | codeb3 |
| XCK4 | 4 | 5.94 | ibias | codeb4 |

The sizes are the lists `step_cap_w` and `step_cap_l` at the top of `layout/rrm_drive.tcl`, and LVS matches every one of them against the schematic.

## Results

All figures are on the extracted block. The leg current comes from `signoff run -j 2 signoff/rrm_drive.toml` on the layout with the code-step compensation, the 4 um rbl MIM and 6 uA of bias behind 50 MOhm (bench `benches/rrm_drive_alone.sp`, code 16, rbl held at VDD - 0.3 V). The start-up comes from `signoff sim signoff/readringmonitor.toml mirror_start`, whose bench now also hangs the restore block's precharge timer on the gate line, run on the same design with the rbl MIM at 5 um (which the start-up does not see). The spread was run on an earlier layout with 5 uA of bias and has not been rerun.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Leg current at code 16 (uA) | 16.71 | | |
| mirror_start settle time (ns) | 916 | 936 | 940 |
| Leg current spread, 1 sigma, code 16, 5 uA of bias | 0.31% | | |

The specification row accepts 15.96 to 17.64 uA (28 units of 0.6 uA within 5%). That is wide enough for the mirror's own ratio error (the reference sits at 0.9 to 1 V of drain voltage against 1.5 V on the legs) and a little over one code step at code 16. The settle time holds the 960 ns of the 24-cycle wait at ss_cold and ff_hot, the row's corners, but reaches 1011 ns at fs_hot, which the row does not cover.

The cell is 27.52 by 63.09 um (1736.2 um2), unchanged by the code-step compensation. Extraction puts 167.2 fF of wiring on all nets together. The wiring on the two nets that set the ring's timing is listed below.

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| rbl | 10.4 | vss 5.9, ibias 2.1, vdd 0.8, leg4 0.4, under 0.2 to each other net |
| ibias | 87.6 | vss 64.5, codeb4 5.9, codeb3 3.3, leg4 2.5, rbl 2.1, leg0 2.1, codeb2 2.0, leg3 1.5, codeb1 1.3, codeb0 0.9, under 0.6 to each other net |

Most of the coupling from rbl to ibias is between the base units' drain contacts and the gate sheet. The gate line carries several picofarads of gate capacitance, so the resulting kick on ibias from a full rbl swing is under 1 mV.

The wiring from each codeb to ibias comes on top of its MIM and grows with the plate's area, at about 0.1 fF per um2. It is 19% of XCK0's value (about 4.7 fF with the kit's area and perimeter terms) and 8% of XCK4's (about 75 fF), so the small steps gain more than the large ones. We estimate that most of it is metal4 over metal3 inside the capm outlines, which the MIM model already covers, so the extracted netlist is likely to overstate it. The rest is the bottom plates over the gate sheet. The code-step settling has not been simulated on the extracted block.

## Base leg drawn as units

A single 6/16 device carries 7.65 uA at tt against 6.0 uA for twelve 0.5 um units, because the kit's models are binned on finger width (see the note "Base leg wider than twelve units"). We draw the base leg as twelve units, so the block delivers (12 + code) units, and the schematic gives it as `w=6 l=16 nf=12` to use the same bin. LVS merges the twelve drawn units into one device and matches. The schematic and the extracted block now agree at code 16 to within 0.2 uA at every corner.
