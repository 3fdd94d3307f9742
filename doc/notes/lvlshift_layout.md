# Level shifter layout

## Floorplan

The thin-oxide inverter on vdd sits at the left edge, each device in the tap ring that the kit generator draws for it. Every thick-oxide device lies inside one p+ ring on vss, and the nearest thick well ends 2.4 um from the inverter's well. Inside that ring we placed the five thick NMOS in a row at the bottom, the five PMOS on vddh in one well and the selector and the en_hb PMOS in a vmax well. Each well has its own n+ tap ring on its net. The two thick wells end 2.07 um apart, just over the 2 um that the kit asks of HV wells on different nets.

The NMOS row and the vddh well share a 2.2 um slot pitch, so upa and upb sit above downa and downb, and the columns for a and b run straight over them. Sources and drains leave each row outwards into a metal2 channel (below the NMOS, above the PMOS), and the gates meet in a channel between the rows. A net found in more than one channel climbs a metal3 column. The inverter drains meet in metal2 beside the gates, so en_n stays in the middle channel.

The cell is 29.1 um by 17.9 um (520 um2) with 55 fF of wiring capacitance.

## Wiring and speed

The slowest edge is en falling, which passes through en_n. Only the 0.42 um by 1 um thin PMOS charges en_n, so its wiring costs the most time. With a metal3 column for en_n, the block-alone bench gave 3.92 ns at tt, VDDH 3.3 V. Deleting the en_n wiring capacitors from that extracted netlist cut 1.0 ns, more than any other net. The present floorplan, with en_n in one channel and hold in the slot next to the inverter, gives 3.55 ns against 2.39 ns for the schematic. No device size was changed.

## Results

The block was extracted with `signoff extract` (capacitance only). The lvlshift, lvlshift_cross and supply_seq rows ran with a `[[cell]]` layout entry in a copy of the monitor's configuration, through `signoff sim` at the corners shown.

| Row | Corner | Extracted | Schematic | Limit |
|---|---|---|---|---|
| shifter_flip_alone | tt, VDDH 2.97 to 3.63 V | 3.35 to 3.96 ns | 2.19 to 2.78 ns | 20 ns |
| shifter_flip_alone | ss_cold, VDDH 2.97 to 3.63 V | 4.94 to 5.60 ns | not run | 20 ns |
| shifter_flip_alone | ff_hot, VDDH 2.97 to 3.63 V | 2.63 to 3.12 ns | not run | 20 ns |
| shifter_flip | tt | 3.45 ns | 2.26 ns | 20 ns |
| shifter_static | tt | 1.27 nA | 1.27 nA | 10 nA |
| shifter_flip_crossing | ss_cold | 4.77 ns | 2.91 ns | 20 ns |
| sequencing_enable | ss_cold | 0.156 V | 0.100 V | 0.3 V |
| sequencing_enable | ff_hot | 0.105 V | not run | 0.3 V |
| sequencing_bitline | ss_cold | 1.24 nA | 1.24 nA | 5 nA |
| sequencing_bitline | ff_hot | 1.59 nA | not run | 5 nA |

The highest en_h while idle rose from 0.10 V to 0.16 V at ss_cold in the case where vddh comes up first with vdd held at 0 V. With vdd off, en_h is held only by hn, whose gate waits for the weak wake stack to lift node a. The wiring couples en_h and a to vddh (2.0 fF and 1.8 fF) and adds 2.9 fF from a to vss, so en_h follows the 10 us vddh ramp a little further before hn turns on. The row keeps half its margin.
