.subckt rrm_sense rbl wl_en ro_en pd_n sns wlg vdd vss

* SENSING INVERTER
* lvt PMOS against a long NMOS puts the DC trip near 0.56 V below VDD at tt. The PMOS's
* 8 um2 sets most of the trip spread. Of its four fingers, sns takes the two inner drains.
XMP sns rbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74
* Its gate stays inverted over the whole swing of rbl and takes charge from rbl on every
* cycle, yet it adds little to the trip spread, so it is kept small. W/L of 0.72 holds the
* droop ratio over the corners near 1.7.
XMN sns rbl vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=1 ad=0.2088 as=0.2088 pd=2.02 ps=2.02

* WORDLINE GATE
* wlg = wl_en & ro_en & pd_n & !sns, so the wordline stays off for the whole precharge pulse
XMEP1 enb wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEP2 enb ro_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEP3 enb pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEN1 enb wl_en ne vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMEN2 ne ro_en ne2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMEN3 ne2 pd_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* NOR into the wordline driver's input
XMGP1 np enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGP2 wlg sns np vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGN1 wlg enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* small gate on sns keeps the sensing node light
XMGN2 wlg sns vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rrm_sense
