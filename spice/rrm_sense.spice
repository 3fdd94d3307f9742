.subckt rrm_sense rbl sns vdd vss

* SENSING INVERTER
* lvt PMOS against a long NMOS puts the DC trip near 0.56 V below VDD at tt. The PMOS's
* 8 um2 sets most of the trip spread. Of its four fingers, sns takes the two inner drains.
XMP sns rbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74
* Its gate stays inverted over the whole swing of rbl and takes charge from rbl on every
* cycle, yet it adds little to the trip spread, so it is kept small. W/L of 0.72 holds the
* droop ratio over the corners near 1.7.
XMN sns rbl vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=1 ad=0.2088 as=0.2088 pd=2.02 ps=2.02

.ends rrm_sense
