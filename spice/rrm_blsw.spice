.subckt rrm_blsw bl blb rbl rblb en_h en_hb vdd vss

* BL GATE
* Length 0.6 um. A 0.5 um switch leaks 2.5 times as much at ff_hot, and a 1 um one loads rbl more than twice as much.
* Each device is two fingers as drawn, with rbl on the shared strip.
* NMOS width for 2.4 kOhm at ss_cold, where both devices conduct
Xnt bl en_h rbl vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.6 m=2 ad=0.435 as=0.2175 pd=3.58 ps=1.79
* PMOS width for 2.5 kOhm at VDD 1.98 V with VDDH 2.97 V, where the NMOS is nearly off
Xpt bl en_hb rbl wbl sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=0.6 m=2 ad=1.305 as=0.6525 pd=9.58 ps=4.79

* BL WELL, HIGHER OF VDD AND BL
* The host can drive bl high while vdd is off, which would forward-bias a well tied to vdd
Xwvdd wbl bl vdd wbl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xwbl wbl vdd bl wbl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Holds the well at vdd while the switch is on. bl then stays within a threshold of vdd,
* so the selector is off and the well would float and drift with the bitline swing.
Xwon wbl en_hb vdd wbl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BLB GATE
Xnc blb en_h rblb vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.6 m=2 ad=0.435 as=0.2175 pd=3.58 ps=1.79
Xpc blb en_hb rblb wblb sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=0.6 m=2 ad=1.305 as=0.6525 pd=9.58 ps=4.79

* BLB WELL
Xwbvdd wblb blb vdd wblb sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xwblb wblb vdd blb wblb sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xwbon wblb en_hb vdd wblb sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends rrm_blsw
