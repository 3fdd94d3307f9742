.subckt rrm_drive pd_n code0 code1 code2 code3 code4 ro_en ibias rbl rblb vdd vss

* PRECHARGE
* strong enough to restore rbl well inside the loop's pulse
XMPRE rbl pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ENABLE
XMENP enb ro_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENN enb ro_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* grounds the gate line while idle, so no leg conducts with ro_en low
XMCLAMP ibias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak keeper holds rblb high while the cell reads on bl
XMKEEP rblb enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* MIRROR REFERENCE
* 10 diode units at 0.6 uA each from the 6 uA host bias
* 0.5/16 units of 8 um2 in strong inversion: 0.31% leg spread at a fixed code
XMREF0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF7 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF8 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF9 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DISCHARGE CHARGE
* small MIM tops up rbl, so the tt code sits near mid-array at 100 MHz
XCQ rbl vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* BASE LEG
* 12 unit fingers, hard-wired to rbl; one 6 um finger would sit in another width bin and carry 27% more
XMBASE rbl ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 nf=12 ad=1.74 as=1.74 pd=18.96 ps=18.96

* LEG 0
XMSW0 rbl code0 leg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU0_0 leg0 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LEG 1
XMSW1 rbl code1 leg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU1_0 leg1 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU1_1 leg1 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LEG 2
XMSW2 rbl code2 leg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU2_0 leg2 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_1 leg2 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_2 leg2 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_3 leg2 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LEG 3
XMSW3 rbl code3 leg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU3_0 leg3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_1 leg3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_2 leg3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_3 leg3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_4 leg3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_5 leg3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_6 leg3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_7 leg3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LEG 4
XMSW4 rbl code4 leg4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU4_0 leg4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_1 leg4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_2 leg4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_3 leg4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_4 leg4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_5 leg4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_6 leg4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_7 leg4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_8 leg4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_9 leg4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_10 leg4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_11 leg4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_12 leg4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_13 leg4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_14 leg4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_15 leg4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CODE-STEP COMPENSATION
* A leg whose drain switch closes leaves deep triode, and its long channel gives charge
* back to the gate line. Uncompensated, the ring runs 23% fast just after a code step
* from 0 to 16 and settles over about 100 ns. Each MIM takes about the same charge from
* the line through the inverted code bit, so the ring is within 1% 50 ns after the step.
XMCI0P codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCI0N codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCK0 ibias codeb0 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
XMCI1P codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCI1N codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCK1 ibias codeb1 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
XMCI2P codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCI2N codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCK2 ibias codeb2 sky130_fd_pr__cap_mim_m3_1 w=2.88 l=2.88
XMCI3P codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCI3N codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCK3 ibias codeb3 sky130_fd_pr__cap_mim_m3_1 w=4.14 l=4.14
XMCI4P codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCI4N codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCK4 ibias codeb4 sky130_fd_pr__cap_mim_m3_1 w=5.94 l=5.94
.ends rrm_drive
