.subckt rrm_blsw bl blb rbl rblb en_h en_hb vdd vss

* BL GATE
* Length 0.6 um: the bitline leaks 0.07 nA at ff_hot against 0.17 nA at 0.5 um,
* and rbl sees 37 fF against 82 to 89 fF at 1 um.
* NMOS width for 2.3 kOhm at ss_cold, where both devices conduct
Xnt bl en_h rbl vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PMOS width for 2.4 kOhm at VDD 1.98 V with VDDH 2.97 V, where the NMOS is nearly off
Xpt bl en_hb rbl wbl sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.6 ad=2.61 as=2.61 pd=18.58 ps=18.58

* BL WELL, HIGHER OF VDD AND BL
* The host can drive bl high while vdd is off, which would forward-bias a well tied to vdd
Xwvdd wbl bl vdd wbl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xwbl wbl vdd bl wbl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Holds the well at vdd while the switch is on. bl then stays within a threshold of vdd,
* so the selector is off and the well would float and drift with the bitline swing.
Xwon wbl en_hb vdd wbl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BLB GATE
Xnc blb en_h rblb vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpc blb en_hb rblb wblb sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.6 ad=2.61 as=2.61 pd=18.58 ps=18.58

* BLB WELL
Xwbvdd wblb blb vdd wblb sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xwblb wblb vdd blb wblb sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xwbon wblb en_hb vdd wblb sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends rrm_blsw
