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
* each loaded by the restore's first inverter on sns and the wordline driver's NOR on wlg
xsense0 rbl sns0 vdds 0 rrm_sense
xsns_p0 a0 sns0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n0 a0 sns0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p0 wlb0 wlg0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n0 wlb0 wlg0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense1 rbl sns1 vdds 0 rrm_sense
xsns_p1 a1 sns1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n1 a1 sns1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p1 wlb1 wlg1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n1 wlb1 wlg1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense2 rbl sns2 vdds 0 rrm_sense
xsns_p2 a2 sns2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n2 a2 sns2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p2 wlb2 wlg2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n2 wlb2 wlg2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense3 rbl sns3 vdds 0 rrm_sense
xsns_p3 a3 sns3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n3 a3 sns3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p3 wlb3 wlg3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n3 wlb3 wlg3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense4 rbl sns4 vdds 0 rrm_sense
xsns_p4 a4 sns4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n4 a4 sns4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p4 wlb4 wlg4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n4 wlb4 wlg4 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense5 rbl sns5 vdds 0 rrm_sense
xsns_p5 a5 sns5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n5 a5 sns5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p5 wlb5 wlg5 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n5 wlb5 wlg5 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense6 rbl sns6 vdds 0 rrm_sense
xsns_p6 a6 sns6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n6 a6 sns6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p6 wlb6 wlg6 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n6 wlb6 wlg6 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense7 rbl sns7 vdds 0 rrm_sense
xsns_p7 a7 sns7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n7 a7 sns7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p7 wlb7 wlg7 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n7 wlb7 wlg7 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense8 rbl sns8 vdds 0 rrm_sense
xsns_p8 a8 sns8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n8 a8 sns8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p8 wlb8 wlg8 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n8 wlb8 wlg8 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense9 rbl sns9 vdds 0 rrm_sense
xsns_p9 a9 sns9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n9 a9 sns9 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p9 wlb9 wlg9 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n9 wlb9 wlg9 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense10 rbl sns10 vdds 0 rrm_sense
xsns_p10 a10 sns10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n10 a10 sns10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p10 wlb10 wlg10 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n10 wlb10 wlg10 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense11 rbl sns11 vdds 0 rrm_sense
xsns_p11 a11 sns11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n11 a11 sns11 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p11 wlb11 wlg11 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n11 wlb11 wlg11 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense12 rbl sns12 vdds 0 rrm_sense
xsns_p12 a12 sns12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n12 a12 sns12 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p12 wlb12 wlg12 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n12 wlb12 wlg12 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense13 rbl sns13 vdds 0 rrm_sense
xsns_p13 a13 sns13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n13 a13 sns13 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p13 wlb13 wlg13 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n13 wlb13 wlg13 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense14 rbl sns14 vdds 0 rrm_sense
xsns_p14 a14 sns14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n14 a14 sns14 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p14 wlb14 wlg14 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n14 wlb14 wlg14 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense15 rbl sns15 vdds 0 rrm_sense
xsns_p15 a15 sns15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n15 a15 sns15 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p15 wlb15 wlg15 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n15 wlb15 wlg15 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense16 rbl sns16 vdds 0 rrm_sense
xsns_p16 a16 sns16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n16 a16 sns16 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p16 wlb16 wlg16 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n16 wlb16 wlg16 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense17 rbl sns17 vdds 0 rrm_sense
xsns_p17 a17 sns17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n17 a17 sns17 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p17 wlb17 wlg17 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n17 wlb17 wlg17 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense18 rbl sns18 vdds 0 rrm_sense
xsns_p18 a18 sns18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n18 a18 sns18 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p18 wlb18 wlg18 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n18 wlb18 wlg18 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense19 rbl sns19 vdds 0 rrm_sense
xsns_p19 a19 sns19 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n19 a19 sns19 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p19 wlb19 wlg19 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n19 wlb19 wlg19 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense20 rbl sns20 vdds 0 rrm_sense
xsns_p20 a20 sns20 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n20 a20 sns20 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p20 wlb20 wlg20 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n20 wlb20 wlg20 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense21 rbl sns21 vdds 0 rrm_sense
xsns_p21 a21 sns21 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n21 a21 sns21 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p21 wlb21 wlg21 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n21 wlb21 wlg21 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense22 rbl sns22 vdds 0 rrm_sense
xsns_p22 a22 sns22 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n22 a22 sns22 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p22 wlb22 wlg22 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n22 wlb22 wlg22 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense23 rbl sns23 vdds 0 rrm_sense
xsns_p23 a23 sns23 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n23 a23 sns23 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p23 wlb23 wlg23 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n23 wlb23 wlg23 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense24 rbl sns24 vdds 0 rrm_sense
xsns_p24 a24 sns24 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n24 a24 sns24 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p24 wlb24 wlg24 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n24 wlb24 wlg24 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense25 rbl sns25 vdds 0 rrm_sense
xsns_p25 a25 sns25 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n25 a25 sns25 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p25 wlb25 wlg25 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n25 wlb25 wlg25 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense26 rbl sns26 vdds 0 rrm_sense
xsns_p26 a26 sns26 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n26 a26 sns26 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p26 wlb26 wlg26 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n26 wlb26 wlg26 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense27 rbl sns27 vdds 0 rrm_sense
xsns_p27 a27 sns27 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n27 a27 sns27 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p27 wlb27 wlg27 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n27 wlb27 wlg27 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense28 rbl sns28 vdds 0 rrm_sense
xsns_p28 a28 sns28 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n28 a28 sns28 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p28 wlb28 wlg28 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n28 wlb28 wlg28 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense29 rbl sns29 vdds 0 rrm_sense
xsns_p29 a29 sns29 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n29 a29 sns29 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p29 wlb29 wlg29 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n29 wlb29 wlg29 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense30 rbl sns30 vdds 0 rrm_sense
xsns_p30 a30 sns30 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n30 a30 sns30 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p30 wlb30 wlg30 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n30 wlb30 wlg30 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense31 rbl sns31 vdds 0 rrm_sense
xsns_p31 a31 sns31 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n31 a31 sns31 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p31 wlb31 wlg31 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n31 wlb31 wlg31 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense32 rbl sns32 vdds 0 rrm_sense
xsns_p32 a32 sns32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n32 a32 sns32 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p32 wlb32 wlg32 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n32 wlb32 wlg32 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense33 rbl sns33 vdds 0 rrm_sense
xsns_p33 a33 sns33 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n33 a33 sns33 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p33 wlb33 wlg33 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n33 wlb33 wlg33 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense34 rbl sns34 vdds 0 rrm_sense
xsns_p34 a34 sns34 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n34 a34 sns34 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p34 wlb34 wlg34 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n34 wlb34 wlg34 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense35 rbl sns35 vdds 0 rrm_sense
xsns_p35 a35 sns35 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n35 a35 sns35 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p35 wlb35 wlg35 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n35 wlb35 wlg35 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense36 rbl sns36 vdds 0 rrm_sense
xsns_p36 a36 sns36 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n36 a36 sns36 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p36 wlb36 wlg36 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n36 wlb36 wlg36 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense37 rbl sns37 vdds 0 rrm_sense
xsns_p37 a37 sns37 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n37 a37 sns37 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p37 wlb37 wlg37 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n37 wlb37 wlg37 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense38 rbl sns38 vdds 0 rrm_sense
xsns_p38 a38 sns38 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n38 a38 sns38 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p38 wlb38 wlg38 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n38 wlb38 wlg38 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense39 rbl sns39 vdds 0 rrm_sense
xsns_p39 a39 sns39 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n39 a39 sns39 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p39 wlb39 wlg39 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlg_n39 wlb39 wlg39 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
let stages = 40
let dc_trip = vector(stages)
let dyn_trip = vector(stages)
let wlg_delay = vector(stages)
let rbl_delay = vector(stages)
let rise = vector(stages)
let reset = vector(stages)
let fast_trip = vector(stages)
let fast_wlg = vector(stages)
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
* wlg delay from sns at half VDD, and from rbl crossing the stage's own DC trip, on the
* deasserted slope; on the asserted slope, wlg from the start of the fall and from rbl
tran 1p 30n 0 5p
let half = v(vdd)[0]/2
let k = 0
while k < stages
  set i = "$&k"
  meas tran t_sns when v(sns$i)=$&half rise=1
  meas tran v_dyn find v(rbl) at=t_sns
  meas tran t_wlg when v(wlg$i)=$&half fall=1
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
  meas tran t_wlg2 when v(wlg$i)=$&half fall=2
  meas tran t_rbl2 when v(rbl)=$&level fall=2
  let fast_trip[k] = v_dyn2
  let fast_wlg[k] = t_wlg2 - 20n
  let fast_delay[k] = t_wlg2 - t_rbl2
  let wlg_delay[k] = t_wlg - t_sns
  let rbl_delay[k] = t_wlg - t_rbl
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
let asserted_wlg_ps = mean(fast_wlg)*1e12
let asserted_rbl_to_wlg_ps = mean(fast_delay)*1e12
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
let wlg_delay_ps = mean(wlg_delay)*1e12
let wlg_delay_sigma_ps = sqrt(mean((wlg_delay - mean(wlg_delay))^2)*stages/(stages - 1))*1e12
let rbl_to_wlg_ps = mean(rbl_delay)*1e12
let rbl_to_wlg_sigma_ps = sqrt(mean((rbl_delay - mean(rbl_delay))^2)*stages/(stages - 1))*1e12
echo "dc_trip_droop_v = $&dc_trip_droop_v"
echo "dc_trip_sigma_mv = $&dc_trip_sigma_mv"
echo "dc_trip_spread_pct = $&dc_trip_spread_pct"
echo "dynamic_droop_v = $&dynamic_droop_v"
echo "dynamic_trip_sigma_mv = $&dynamic_trip_sigma_mv"
echo "dynamic_trip_spread_pct = $&dynamic_trip_spread_pct"
echo "wlg_delay_ps = $&wlg_delay_ps"
echo "wlg_delay_sigma_ps = $&wlg_delay_sigma_ps"
echo "rbl_to_wlg_ps = $&rbl_to_wlg_ps"
echo "rbl_to_wlg_sigma_ps = $&rbl_to_wlg_sigma_ps"
echo "sns_rise_ps = $&sns_rise_ps"
echo "sns_reset_ps = $&sns_reset_ps"
echo "stage_charge_fc = $&stage_charge_fc"
echo "rbl_charge_fc = $&rbl_charge_fc"
echo "asserted_droop_v = $&asserted_droop_v"
echo "asserted_trip_sigma_mv = $&asserted_trip_sigma_mv"
echo "asserted_wlg_ps = $&asserted_wlg_ps"
echo "asserted_rbl_to_wlg_ps = $&asserted_rbl_to_wlg_ps"
echo "asserted_charge_fc = $&asserted_charge_fc"
.endc
.end
