Trip spread of the sensing stage over 40 instances under mismatch
* Run as one mismatch sample (--samples 1), so every instance draws its own devices and the
* spread between them on the same rbl is the stage's own.

* SUPPLIES AND ENABLES
Vdd vdd 0 {vdd}
* the stages on their own supply, for their charge
Vdds vdds 0 {vdd}
Ven en 0 {vdd}
Vpd pd_n 0 {vdd}

* RBL
* A quasi-static fall of 1 V in 1 us gives the DC trip. A second run falls at the deasserted
* slope (75 mV/ns) from 5 ns and at the asserted slope (0.75 V/ns) from 20 ns, each with a
* precharge about 0.4 ns after the trip.
Vfast rbl slow pwl(0 0 5n 0 13.4n -0.63 13.7n 0 20n 0 21.2n -0.9 21.3n -0.9 21.6n 0)
Vslow slow 0 pwl(0 {vdd} 40n {vdd} 1.04u {vdd - 1})

* STAGES
* each loaded by the restore's first inverter on sns, whose output snsb carries the
* wordline driver's enable gate
xsense0 rbl sns0 vdds 0 rrm_sense
xsns_p0 a0 sns0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n0 a0 sns0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p0 enb0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n0 enb0 a0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense1 rbl sns1 vdds 0 rrm_sense
xsns_p1 a1 sns1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n1 a1 sns1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p1 enb1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n1 enb1 a1 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense2 rbl sns2 vdds 0 rrm_sense
xsns_p2 a2 sns2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n2 a2 sns2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p2 enb2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n2 enb2 a2 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense3 rbl sns3 vdds 0 rrm_sense
xsns_p3 a3 sns3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n3 a3 sns3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p3 enb3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n3 enb3 a3 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense4 rbl sns4 vdds 0 rrm_sense
xsns_p4 a4 sns4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n4 a4 sns4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p4 enb4 a4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n4 enb4 a4 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense5 rbl sns5 vdds 0 rrm_sense
xsns_p5 a5 sns5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n5 a5 sns5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p5 enb5 a5 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n5 enb5 a5 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense6 rbl sns6 vdds 0 rrm_sense
xsns_p6 a6 sns6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n6 a6 sns6 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p6 enb6 a6 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n6 enb6 a6 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense7 rbl sns7 vdds 0 rrm_sense
xsns_p7 a7 sns7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n7 a7 sns7 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p7 enb7 a7 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n7 enb7 a7 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense8 rbl sns8 vdds 0 rrm_sense
xsns_p8 a8 sns8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n8 a8 sns8 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p8 enb8 a8 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n8 enb8 a8 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense9 rbl sns9 vdds 0 rrm_sense
xsns_p9 a9 sns9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n9 a9 sns9 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p9 enb9 a9 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n9 enb9 a9 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense10 rbl sns10 vdds 0 rrm_sense
xsns_p10 a10 sns10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n10 a10 sns10 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p10 enb10 a10 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n10 enb10 a10 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense11 rbl sns11 vdds 0 rrm_sense
xsns_p11 a11 sns11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n11 a11 sns11 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p11 enb11 a11 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n11 enb11 a11 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense12 rbl sns12 vdds 0 rrm_sense
xsns_p12 a12 sns12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n12 a12 sns12 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p12 enb12 a12 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n12 enb12 a12 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense13 rbl sns13 vdds 0 rrm_sense
xsns_p13 a13 sns13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n13 a13 sns13 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p13 enb13 a13 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n13 enb13 a13 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense14 rbl sns14 vdds 0 rrm_sense
xsns_p14 a14 sns14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n14 a14 sns14 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p14 enb14 a14 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n14 enb14 a14 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense15 rbl sns15 vdds 0 rrm_sense
xsns_p15 a15 sns15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n15 a15 sns15 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p15 enb15 a15 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n15 enb15 a15 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense16 rbl sns16 vdds 0 rrm_sense
xsns_p16 a16 sns16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n16 a16 sns16 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p16 enb16 a16 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n16 enb16 a16 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense17 rbl sns17 vdds 0 rrm_sense
xsns_p17 a17 sns17 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n17 a17 sns17 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p17 enb17 a17 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n17 enb17 a17 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense18 rbl sns18 vdds 0 rrm_sense
xsns_p18 a18 sns18 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n18 a18 sns18 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p18 enb18 a18 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n18 enb18 a18 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense19 rbl sns19 vdds 0 rrm_sense
xsns_p19 a19 sns19 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n19 a19 sns19 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p19 enb19 a19 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n19 enb19 a19 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense20 rbl sns20 vdds 0 rrm_sense
xsns_p20 a20 sns20 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n20 a20 sns20 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p20 enb20 a20 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n20 enb20 a20 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense21 rbl sns21 vdds 0 rrm_sense
xsns_p21 a21 sns21 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n21 a21 sns21 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p21 enb21 a21 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n21 enb21 a21 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense22 rbl sns22 vdds 0 rrm_sense
xsns_p22 a22 sns22 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n22 a22 sns22 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p22 enb22 a22 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n22 enb22 a22 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense23 rbl sns23 vdds 0 rrm_sense
xsns_p23 a23 sns23 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n23 a23 sns23 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p23 enb23 a23 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n23 enb23 a23 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense24 rbl sns24 vdds 0 rrm_sense
xsns_p24 a24 sns24 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n24 a24 sns24 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p24 enb24 a24 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n24 enb24 a24 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense25 rbl sns25 vdds 0 rrm_sense
xsns_p25 a25 sns25 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n25 a25 sns25 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p25 enb25 a25 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n25 enb25 a25 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense26 rbl sns26 vdds 0 rrm_sense
xsns_p26 a26 sns26 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n26 a26 sns26 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p26 enb26 a26 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n26 enb26 a26 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense27 rbl sns27 vdds 0 rrm_sense
xsns_p27 a27 sns27 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n27 a27 sns27 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p27 enb27 a27 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n27 enb27 a27 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense28 rbl sns28 vdds 0 rrm_sense
xsns_p28 a28 sns28 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n28 a28 sns28 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p28 enb28 a28 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n28 enb28 a28 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense29 rbl sns29 vdds 0 rrm_sense
xsns_p29 a29 sns29 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n29 a29 sns29 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p29 enb29 a29 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n29 enb29 a29 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense30 rbl sns30 vdds 0 rrm_sense
xsns_p30 a30 sns30 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n30 a30 sns30 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p30 enb30 a30 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n30 enb30 a30 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense31 rbl sns31 vdds 0 rrm_sense
xsns_p31 a31 sns31 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n31 a31 sns31 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p31 enb31 a31 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n31 enb31 a31 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense32 rbl sns32 vdds 0 rrm_sense
xsns_p32 a32 sns32 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n32 a32 sns32 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p32 enb32 a32 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n32 enb32 a32 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense33 rbl sns33 vdds 0 rrm_sense
xsns_p33 a33 sns33 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n33 a33 sns33 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p33 enb33 a33 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n33 enb33 a33 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense34 rbl sns34 vdds 0 rrm_sense
xsns_p34 a34 sns34 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n34 a34 sns34 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p34 enb34 a34 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n34 enb34 a34 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense35 rbl sns35 vdds 0 rrm_sense
xsns_p35 a35 sns35 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n35 a35 sns35 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p35 enb35 a35 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n35 enb35 a35 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense36 rbl sns36 vdds 0 rrm_sense
xsns_p36 a36 sns36 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n36 a36 sns36 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p36 enb36 a36 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n36 enb36 a36 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense37 rbl sns37 vdds 0 rrm_sense
xsns_p37 a37 sns37 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n37 a37 sns37 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p37 enb37 a37 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n37 enb37 a37 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense38 rbl sns38 vdds 0 rrm_sense
xsns_p38 a38 sns38 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n38 a38 sns38 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p38 enb38 a38 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n38 enb38 a38 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsense39 rbl sns39 vdds 0 rrm_sense
xsns_p39 a39 sns39 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n39 a39 sns39 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p39 enb39 a39 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n39 enb39 a39 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.control
let stages = 40
let dc_trip = vector(stages)
let dyn_trip = vector(stages)
let snsb_delay = vector(stages)
let rbl_delay = vector(stages)
let rise = vector(stages)
let reset = vector(stages)
let fast_trip = vector(stages)
let fast_snsb = vector(stages)
let fast_delay = vector(stages)

* DC TRIP
tran 1n 1.04u 0 1n
let half = v(vdd)[0]/2
let k = 0
while k < stages
  set i = "$&k"
  meas tran t_dc when v(sns$i)=$&half rise=1 td=40n
  meas tran trip_v find v(rbl) at=t_dc
  let dc_trip[k] = trip_v
  let k = k + 1
end

* DYNAMIC TRIP AND DELAY
* snsb delay from sns at half VDD, and from rbl crossing the stage's own DC trip, on the
* deasserted slope; on the asserted slope, snsb from the start of the fall and from rbl
tran 1p 30n 0 5p
let half = v(vdd)[0]/2
let k = 0
while k < stages
  set i = "$&k"
  meas tran t_sns when v(sns$i)=$&half rise=1
  meas tran v_dyn find v(rbl) at=t_sns
  meas tran t_snsb when v(a$i)=$&half fall=1
  let level = dc_trip[k]
  meas tran t_rbl when v(rbl)=$&level fall=1
  let low = 0.2*v(vdd)[0]
  let high = 0.8*v(vdd)[0]
  meas tran t_low when v(sns$i)=$&low rise=1
  meas tran t_high when v(sns$i)=$&high rise=1
  meas tran t_fall when v(sns$i)=$&half fall=1
  let rise[k] = t_high - t_low
  let reset[k] = t_fall - 13.7n
  let dyn_trip[k] = v_dyn
  meas tran t_sns2 when v(sns$i)=$&half rise=2
  meas tran v_dyn2 find v(rbl) at=t_sns2
  meas tran t_snsb2 when v(a$i)=$&half fall=2
  meas tran t_rbl2 when v(rbl)=$&level fall=2
  let fast_trip[k] = v_dyn2
  let fast_snsb[k] = t_snsb2 - 20n
  let fast_delay[k] = t_snsb2 - t_rbl2
  let snsb_delay[k] = t_snsb - t_sns
  let rbl_delay[k] = t_snsb - t_rbl
  let k = k + 1
end

* STATISTICS
* charge per stage from vdd over the event, and from rbl down to the mean DC trip
let vtrip = mean(dc_trip)
meas tran t_mean when v(rbl)=$&vtrip fall=1
meas tran q_rbl integ i(Vfast) from=4n to=$&t_mean
let rbl_charge_fc = q_rbl/stages*1e15
meas tran q_stages integ i(Vdds) from=4n to=19.5n
let stage_charge_fc = -q_stages/stages*1e15
meas tran q_fast integ i(Vdds) from=19.5n to=30n
let asserted_charge_fc = -q_fast/stages*1e15
let asserted_droop_v = v(vdd)[0] - mean(fast_trip)
let asserted_trip_sigma_mv = sqrt(mean((fast_trip - mean(fast_trip))^2)*stages/(stages - 1))*1e3
let asserted_snsb_ps = mean(fast_snsb)*1e12
let asserted_rbl_to_snsb_ps = mean(fast_delay)*1e12
let sns_rise_ps = mean(rise)*1e12
let sns_reset_ps = mean(reset)*1e12
let vsup = v(vdd)[0]
let dc_droop = vsup - mean(dc_trip)
let dc_sigma = sqrt(mean((dc_trip - mean(dc_trip))^2)*stages/(stages - 1))
let dyn_droop = vsup - mean(dyn_trip)
let dyn_sigma = sqrt(mean((dyn_trip - mean(dyn_trip))^2)*stages/(stages - 1))
let dc_trip_droop_v = dc_droop
let dc_trip_sigma_mv = dc_sigma*1e3
let dc_trip_spread_pct = 100*dc_sigma/dc_droop
let dynamic_droop_v = dyn_droop
let dynamic_trip_sigma_mv = dyn_sigma*1e3
let dynamic_trip_spread_pct = 100*dyn_sigma/dyn_droop
let snsb_delay_ps = mean(snsb_delay)*1e12
let snsb_delay_sigma_ps = sqrt(mean((snsb_delay - mean(snsb_delay))^2)*stages/(stages - 1))*1e12
let rbl_to_snsb_ps = mean(rbl_delay)*1e12
let rbl_to_snsb_sigma_ps = sqrt(mean((rbl_delay - mean(rbl_delay))^2)*stages/(stages - 1))*1e12
echo "dc_trip_droop_v = $&dc_trip_droop_v"
echo "dc_trip_sigma_mv = $&dc_trip_sigma_mv"
echo "dc_trip_spread_pct = $&dc_trip_spread_pct"
echo "dynamic_droop_v = $&dynamic_droop_v"
echo "dynamic_trip_sigma_mv = $&dynamic_trip_sigma_mv"
echo "dynamic_trip_spread_pct = $&dynamic_trip_spread_pct"
echo "snsb_delay_ps = $&snsb_delay_ps"
echo "snsb_delay_sigma_ps = $&snsb_delay_sigma_ps"
echo "rbl_to_snsb_ps = $&rbl_to_snsb_ps"
echo "rbl_to_snsb_sigma_ps = $&rbl_to_snsb_sigma_ps"
echo "sns_rise_ps = $&sns_rise_ps"
echo "sns_reset_ps = $&sns_reset_ps"
echo "stage_charge_fc = $&stage_charge_fc"
echo "rbl_charge_fc = $&rbl_charge_fc"
echo "asserted_droop_v = $&asserted_droop_v"
echo "asserted_trip_sigma_mv = $&asserted_trip_sigma_mv"
echo "asserted_snsb_ps = $&asserted_snsb_ps"
echo "asserted_rbl_to_snsb_ps = $&asserted_rbl_to_snsb_ps"
echo "asserted_charge_fc = $&asserted_charge_fc"
.endc
.end
