.subckt rrm_restore sns ro_en ibias pd_n clk_ro vdd vss

* FIRST INVERTER
* sns rises slowly from a weak NMOS, so this stage squares it up
XM1P a sns vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM1N a sns vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PULSE STRETCH
* The trip reaches pd_n through fast edges. The end of the precharge waits for a2 to
* discharge through six leg units on the mirror's gate line, 3.6 uA that follows the bias
* rather than the corner. With the units above their switch, closing it discharges only
* the small node n5, and a2 then falls at the units' saturated current. Below the switch,
* their triode channel took a2's charge at once, and the pulse spread was 6%, not 0.9%.
XM5P a2 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM5S a2 ibias n5 vss sky130_fd_pr__nfet_01v8 w=3 l=16 nf=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM5N n5 a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 0.6 um gates on the slow node hold the threshold spread down
XM6P a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM6N a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LOOP ENABLE
* b = !(a3 & ro_en), so pd_n stays low and rbl precharged while idle
XM2P1 b a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM2P2 b ro_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM2N1 b a3 n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM2N2 n2 ro_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* PRECHARGE DRIVER
* drives the 3 um precharge gate
XM3P pd_n b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XM3N pd_n b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86

* CLOCK OUTPUT
* own buffer, so the divider does not load the loop
XM4P clk_ro b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4N clk_ro b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends rrm_restore
