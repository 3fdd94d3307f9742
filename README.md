# readringmonitor

readringmonitor is an on-die SRAM read-current monitor for the SKY130 process. A read ring oscillator (RO) turns the dynamic read current of one cell of a 16-row 6T column into a frequency. The RO precharges its bitline rbl strongly and discharges it through a weak, current-starved leg array. When the wordline of the selected row is on, the cell adds its read current to the discharge and the RO runs faster. The main figure is the read sensitivity

    S = (f_on - f_off) / f_on

with both frequencies taken at the same leg code. The logic calibrates the leg code so that the deasserted RO runs at 100 MHz, then reports the deasserted and asserted counts. The monitor runs at start-up or on a test request and idles in nanoamps.

## Block diagram

```
 host side                 vmax = max(vddh, vdd)   VDD domain                                logic (VDD)
                         en_h / en_hb
 bl  ----+---- rrm_blsw =========== rrm_lvlshift <--- ro_en -------------------------------+
 blb ----|---- rrm_blsw --- rblb (keeper in rrm_drive)                                      |
         |        |                                                                         |
 rrm_column      rbl ---> rrm_sense ---> rrm_restore ---+---> rrm_div ---> div_clk ---> rrm_ctrl
 16 x rrm_cell6t  ^          | wlg                      |                                   |  code[4:0]
 on VCELL         |          v                          v                                   |  wl_en, sel[15:0]
 wl[15:0] <--- rrm_wldrv <-- sel[15:0], whost      rrm_drive <--- ibias, code[4:0] <--------+  ro_en
                  ^                                (precharge, base leg and 5-bit legs, mirror)
                  +--- rbl is precharged and discharged by rrm_drive
```

| Block | File | Function |
|---|---|---|
| rrm_cell6t | `spice/rrm_cell6t.spice` | 6T cell under logic rules on VCELL, cell ratio 2, 146 uA read current at tt |
| rrm_column | `spice/rrm_column.spice` | 16 cells with the bitline wire estimate |
| rrm_wldrv | `spice/rrm_wldrv.spice` | wl[i] = sel[i] and (wlg or whost), the enable passed to the selected row through its pass gate |
| rrm_lvlshift | `spice/rrm_lvlshift.spice`, `layout/rrm_lvlshift.tcl` | cross-coupled thick-oxide level shifter to vddh, vmax selector and en_hb driver (drawn) |
| rrm_blsw | `spice/rrm_blsw.spice`, `layout/rrm_blsw.tcl` | thick-oxide transmission gates between the host bitlines and rbl, rblb (drawn) |
| rrm_sense | `spice/rrm_sense.spice`, `layout/rrm_sense.tcl` | PMOS-skewed (lvt) sensing inverter and the wordline gate, held off through the precharge (drawn) |
| rrm_restore | `spice/rrm_restore.spice` | restoring inverters, precharge pulse timed from the leg bias, and loop enable |
| rrm_drive | `spice/rrm_drive.spice`, `layout/rrm_drive.tcl` | precharge, MIM on rbl, base leg of 12 units, 5-bit leg array in a common-centroid row, mirror from ibias, code-step compensation, rblb keeper (drawn) |
| rrm_div | `spice/rrm_div.spice` | single-phase divide by 2, reset by ro_en |
| rrm_top | `spice/rrm_top.spice` | the analog top |
| rrm_ctrl | `rtl/rrm_ctrl.sv` | calibration search and window counting |

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, RO and logic |
| vddh | supply | 2.97 to 3.63 V, switch gates |
| vcell | supply | column cells, 1.8 V nominal |
| ibias | input | 6 uA sunk by the mirror while busy is high |
| bl, blb | inout | column bitlines on the host side |
| whost | input | host access to the selected row while the monitor is idle |
| clk | input | reference clock, 25 MHz |
| rst_n | input | asynchronous reset, active low |
| start | input | a rising edge requests a run |
| recal | input | 1 runs the search before counting, 0 counts at the stored code |
| row[3:0], window[1:0], target[9:0] | input | static, sampled at start; the window is 8 * 2^window clock cycles; target is the deasserted count for 64 cycles |
| busy, done | output | busy from start to done; done stays high until the next start |
| code[4:0], count_off[11:0], count_on[11:0] | output | stored code and both counts of the window, saturating |
| status[1:0] | output | 0 valid, 1 code at 31 and still slow, 2 code at 0 and still fast, 3 no RO edges in a window |

## Results

All figures below come from one whole `signoff run` in CI's form (a clean clone of commit 3cc8dbb, `bash .ci/run` with an empty HOME, 34 minutes on 8 cores). The drawn switches, level shifter, sense and drive are simulated as extracted from their layouts (capacitance only). The cell, wordline driver, restore block and divider stay schematic, and signoff labels a row "on the schematic" while any of its blocks is. The logic runs in ngspice through d_cosim where a bench names it. The corners are tt, ss_cold (ss, 1.62 V, 0 C), ff_hot (ff, 1.98 V, 85 C), sf_cold and fs_hot.

| Figure | Specification | Result | Bench |
|---|---|---|---|
| Read sensitivity after calibration, VCELL 1.8 V | at least 0.15 at every corner (extracted core) | 0.25 (ss_cold) to 0.51 (ff_hot), drawn core extracted | trim |
| Read sensitivity over 10 mismatch samples, tt | at least 0.15 | 0.447 to 0.462 | trim |
| R squared of sensitivity against read current, tt | at least 0.85 | 0.05, unmet (pending) | mismatch |
| Short-window calibration against the model's choice | within 1 code at every corner | 0 at four corners, 2 at sf_cold, unmet (pending) | calibrate |
| The same with the MSB cleared (target 96), tt | within 1 code | 0 | calibrate |
| Pattern written and read back with the logic | no error | 0 errors at every corner | calibrate |
| Calibrated deasserted count, window 2, tt | within 5% of target | 0% | readout |
| Enable to calibration done, window 2, tt | at most 12 us | 9.72 us | readout |
| Switch-off bitline leakage, ff_hot | at most 1 nA | 0.10 nA, switch extracted | leakage |
| Active power, tt | at most 150 uW | 145.6 uW at code 10 | power |
| Power-down current, tt | at most 50 nA | 13.2 nA | power |

The trim search calibrates to codes 5 (fs_hot) to 23 (ss_cold) of 0 to 31, with f_on from 133 MHz (ss_cold) to 206 MHz (ff_hot). The cell reads 144 uA at tt and 93 uA at ss_cold, and at ss_cold its DC read flips below VCELL 1.0 V. Of the project's block rows, the wordline rise misses (177 to 355 ps against 150 ps) and is pending with the two unmet specification rows. The drawn cells sign off in their own configurations (SIGNOFF PASS each, DRC and LVS clean), and the planted faults (a standard-threshold sensing PMOS, one leg unit on the wrong bus) are both caught. The model rows, the logic's own bench, reset test and flow, and the datasheet are not built yet.

| Drawn cell | Layout |
|---|---|
| rrm_blsw | `doc/layout/rrm_blsw.png` |
| rrm_lvlshift | `doc/layout/rrm_lvlshift.png` |
| rrm_sense | `doc/layout/rrm_sense.png` |
| rrm_drive | `doc/layout/rrm_drive.png` |

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice with XSPICE and d_cosim, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. `signoff/readringmonitor.toml` includes an exact copy of the locked limits and defines every bench. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

## Set-up

    make layout      # the drawn cells' GDS from their Magic scripts
    make readout     # the whole monitor with its logic calibrating at tt: code, both counts, sensitivity
    make check       # the tests, then signoff run on each configuration, then the pending list
    make crossings   # block benches and trim at the crossings of the ranges, by hand, outside CI

`.ci/run` installs the Python packages of `requirements.txt` and calls `make check`.
