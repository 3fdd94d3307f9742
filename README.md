# readringmonitor

readringmonitor is an on-die SRAM read-current monitor for the SKY130 process. A read ring oscillator (RO) turns the dynamic read current of one cell of a 16-row 6T column into a frequency. The RO precharges its bitline rbl strongly and discharges it through a weak, current-starved leg array. When the wordline of the selected row is on, the cell adds its read current to the discharge and the RO runs faster. The main figure is the read sensitivity

    S = (f_on - f_off) / f_on

with both frequencies taken at the same leg code. The logic calibrates the leg code so that the deasserted RO runs at 100 MHz, to within one count of the window (1/16 at window = 0, 1/64 at window = 2), then reports the deasserted and asserted counts. The monitor runs at start-up or on a test request and idles in nanoamps.

## Block diagram

```
 host side                 vmax = max(vddh, vdd)   VDD domain                                logic (VDD)
                         en_h / en_hb
 bl  ----+---- rrm_blsw =========== rrm_lvlshift <--- ro_en -------------------------------+
 blb ----|---- rrm_blsw --- rblb (keeper in rrm_drive)                                      |
         |        |                                                                         |
 rrm_column      rbl ---> rrm_sense ---> rrm_restore ---+---> rrm_div ---> div_clk ---> rrm_ctrl
 16 x rrm_cell6t  ^                        | snsb, pd_n |                                   |  code[4:0]
 on VCELL         |          +-------------+            v                                   |  wl_en, sel[15:0]
 wl[15:0] <--- rrm_wldrv <---+ sel[15:0], whost    rrm_drive <--- ibias, code[4:0] <--------+  ro_en
                  ^                                (precharge, base leg and 5-bit legs, mirror)
                  +--- rbl is precharged and discharged by rrm_drive
```

| Block | File | Function |
|---|---|---|
| rrm_cell6t | `spice/rrm_cell6t.spice` | 6T cell under logic rules on VCELL, cell ratio 2, 146 uA read current at tt |
| rrm_column | `spice/rrm_column.spice` | 16 cells with the bitline wire estimate |
| rrm_wldrv | `spice/rrm_wldrv.spice` | wl[i] = sel[i] and (wl_en and pd_n and snsb, or whost) in one enable gate, the enable passed to the selected row through its pass gate |
| rrm_lvlshift | `spice/rrm_lvlshift.spice`, `layout/rrm_lvlshift.tcl` | cross-coupled thick-oxide level shifter to vddh, vmax selector and en_hb driver (drawn) |
| rrm_blsw | `spice/rrm_blsw.spice`, `layout/rrm_blsw.tcl` | thick-oxide transmission gates between the host bitlines and rbl, rblb (drawn) |
| rrm_sense | `spice/rrm_sense.spice`, `layout/rrm_sense.tcl` | PMOS-skewed (lvt) sensing inverter (drawn) |
| rrm_restore | `spice/rrm_restore.spice` | restoring inverter (snsb, which also ends the wordline), latched precharge timed from the leg bias, loop enable, and the mirror's start-up kick |
| rrm_drive | `spice/rrm_drive.spice`, `layout/rrm_drive.tcl` | precharge, MIM on rbl, base leg of 12 units, 5-bit leg array in a common-centroid row, mirror from ibias, code-step compensation, rblb keeper (drawn) |
| rrm_div | `spice/rrm_div.spice` | single-phase divide by 2, reset by ro_en |
| rrm_top | `spice/rrm_top.spice` | the analog top |
| rrm_ctrl | `rtl/rrm_ctrl.sv`, `rtl/sim/dlclkp_model.sv` | calibration search and window counting, clock-gated while idle; the model stands in for the kit's clock gate in Icarus |
| model | `model/` | the ring's period equations fitted at each corner, calibration replay, jitter estimate, critical VCELL (report "Model of the read ring") |
| logic bench | `benches/logic.py`, `benches/logic_tb.sv`, `benches/logic_reset_tb.sv` | Icarus bench of rrm_ctrl driven by the model's ring, and the reset test |
| flow | `flow/` | the stock OpenROAD flow of rrm_ctrl on sky130_fd_sc_hd at the slow and fast corners |

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, RO and logic |
| vddh | supply | 2.97 to 3.63 V, switch gates |
| vcell | supply | column cells, 1.8 V nominal |
| ibias | input | 6 uA sunk by the mirror while busy is high; the host turns it off while busy is low (busy is its enable); a bias left on is sunk to vss and adds its 6 uA to the idle current |
| bl, blb | inout | column bitlines on the host side; the host releases both while busy is high and keeps their load small, since a load on bl slows the ring and raises the code; the rows are measured with a released small tristate driver or 1 GOhm, and no added capacitance |
| whost | input | host access to the selected row while the monitor is idle; the selected row must hold 0 (q low, on the bl side), written through whost while idle, before start |
| clk | input | reference clock, 25 MHz; may be stopped while busy is low, and must run from at least 3 cycles before a rising edge of start until done |
| rst_n | input | asynchronous reset, active low |
| start | input | a rising edge requests a run |
| recal | input | 1 runs the search before counting, 0 counts at the stored code |
| row[3:0], window[1:0], target[9:0] | input | static, sampled at start; the window is 8 * 2^window clock cycles, default window = 2 (32 cycles); window = 3 (64 cycles) does not finish within the specification's 12 us: 17.4 us at every corner, the model bench's calibration_w3_us on the rings fitted in the clean-clone CI run of commit 5f66518; target is the deasserted count for 64 cycles |
| busy, done | output | busy from start to done; done stays high until the next start |
| code[4:0], count_off[11:0], count_on[11:0] | output | stored code and both counts of the window, saturating |
| status[1:0] | output | 0 valid, 1 code at 31 and still slow, 2 code at 0 and still fast, 3 no RO edges in a window |

## Results

The drawn switches, level shifter, sense and drive are simulated as extracted from their layouts (capacitance only). The cell, wordline driver, restore block and divider stay schematic, and signoff labels a row "on the schematic" while any of its blocks is. The logic runs in ngspice through d_cosim where a bench names it. The corners are tt, ss_cold (ss, 1.62 V, 0 C), ff_hot (ff, 1.98 V, 85 C), sf_cold and fs_hot. The text and table between the markers below are generated by `make datasheet` from a whole run.

<!-- results: generated by tools/datasheet.py, edit the generator and not this text -->
All figures below come from the clean-clone CI run of commit 5f66518 (verdict SIGNOFF OPEN), read by `tools/datasheet.py`. Of its 41 rows, 39 are met, 2 missed and 0 not measured. The datasheet (readringmonitor datasheet) gives every block row, the margins and the plots. Source is schematic while any block of the row's bench is, so the drawn cells are extracted wherever a bench contains them.

| Figure | Specification | Result (where) | Margin | Source | Status |
|---|---|---|---|---|---|
| Read sensitivity of a nominal cell after calibration, VCELL 1.8 V | at least 0.15 | 0.36588 (ss_cold vcell=1.8) | +0.2159 (+144%) | schematic | met on the schematic |
| Read sensitivity after calibration over fixed-seed mismatch samples, VCELL 1.8 V | at least 0.15 | 0.4717 (tt vcell=1.8 sample 7) | +0.3217 (+214%) | schematic | met on the schematic |
| R squared of sensitivity against DC read current over a fixed-seed mismatch set | at least 0.85 | 0.8088 (tt) | -0.0412 (-5%) | schematic | missed on the schematic, pending |
| Short-window calibration with the logic, distance in codes from the model's choice | at most 1 | 0 (tt) | +1 (+100%) | schematic | met on the schematic |
| Pattern written into the column and read back through the monitor with the logic | at most 0 | 0 (tt) | +0 | schematic | met on the schematic |
| Calibrated deasserted count from target, default window = 2 (32 cycles) | at most 5 % | 0 % (tt) | +5 % (+100%) | schematic | met on the schematic |
| Enable to calibration done, default window = 2 (32 cycles) | at most 12 us | 9.7185 us (tt) | +2.281 us (+19%) | schematic | met on the schematic |
| Calibrated deasserted count from target | at most 5 % | 1.562 % (tt) | +3.438 % (+69%) | model | met on the schematic |
| Enable to calibration done | at most 12 us | 9.72 us (tt) | +2.28 us (+19%) | model | met on the schematic |
| Model against transistors on calibrated read sensitivity, VCELL 1.8 V | at most 0.03 | 0.0057 (ff_hot) | +0.0243 (+81%) | model | met on the schematic |
| Read sensitivity at VCELL 0.9 V (stretch) | at least 0.15 | -0.0046 (ss_cold) | -0.1546 (-103%) | model | missed on the schematic (stretch) |
| Bitline leakage with the switches off | at most 1 nA | 0.10161 nA (ff_hot) | +0.8984 nA (+90%) | schematic | met on the schematic |
| Active power of the analog blocks | at most 150 uW | 139.2 uW (tt) | +10.8 uW (+7%) | schematic | met on the schematic |
| Power-down current of the analog blocks and column, ibias off | at most 50 nA | 12.916 nA (tt) | +37.08 nA (+74%) | schematic | met on the schematic |
| Self-checking bench of the logic around the model, failed checks | at most 0 | 0 (tt) | +0 | RTL | met |
| Outputs still unknown after reset | at most 0 | 0 (tt) | +0 | RTL | met |
| Routed logic, DRC, antenna and unrouted-net violations | at most 0 | 0 (tt) | +0 | routed logic | met |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 ns | 7.488 ns (tt) | +7.488 ns | routed logic | met |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.1957 ns (tt) | +0.1957 ns | routed logic | met |

| Power at tt | Result | From |
|---|---|---|
| Analog blocks and column, busy | 139.2 uW | power bench (transistors) |
| Logic, asserted window of a default run | 42.358 uW | flow bench (routed logic, simulated activity) |
| Logic, idle with clk running | 3.7607 uW | flow bench (routed logic, simulated activity) |
| Logic, idle with clk stopped | 5.086 nW | flow bench (routed logic, simulated activity) |
| Whole IP, busy | 181.56 uW | sum of the analog blocks and the logic's asserted window |

The trim search calibrates to codes 5 (fs_hot) to 17 (sf_cold) of 0 to 31, with f_on from 158 MHz (ss_cold) to 201 MHz (fs_hot).

Missed rows: r_squared, sensitivity_low_vcell.

Own configurations of the drawn cells: rrm_lvlshift SIGNOFF PASS, rrm_blsw SIGNOFF PASS, rrm_sense SIGNOFF PASS, rrm_drive SIGNOFF PASS.
<!-- end of generated results -->

| Drawn cell | Layout |
|---|---|
| rrm_blsw | `doc/layout/rrm_blsw.png` |
| rrm_lvlshift | `doc/layout/rrm_lvlshift.png` |
| rrm_sense | `doc/layout/rrm_sense.png` |
| rrm_drive | `doc/layout/rrm_drive.png` |

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice with XSPICE and d_cosim, Icarus Verilog, Magic, Yosys, OpenROAD with its stock flow under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. `signoff/readringmonitor.toml` includes an exact copy of the locked limits and defines every bench. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

## Set-up

    make layout      # the drawn cells' GDS from their Magic scripts
    make readout     # the whole monitor with its logic calibrating at tt: code, both counts, sensitivity
    make check       # the tests, then signoff run on each configuration, then the pending list
    make flow        # the logic through the stock OpenROAD flow: violations, slack and power
    make vcell       # the model bench at the five corners, then the critical VCELL table
    make crossings   # block benches and trim at the crossings of the ranges, by hand, outside CI
    make datasheet RUN_NAME="clean-clone CI run of commit 0123abc"   # datasheet, plots and results above from a whole run
    make run-times RUN_NAME="clean-clone CI run of commit 0123abc"   # simulated, CPU and wall time of every ngspice run of a whole run

`.ci/run` installs the Python packages of `requirements.txt` and calls `make check`.
