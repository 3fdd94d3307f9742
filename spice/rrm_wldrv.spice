.subckt rrm_wldrv sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wl_en pd_n snsb whost wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* SHARED ENABLE
* en_b = !(whost | wl_en & pd_n & snsb) drives the enable line. The precharge's end (pd_n)
* starts the wordline in one stage and the sensing stage's trip (snsb) ends it in two, and
* pd_n high implies ro_en. Each row passes en_b through a transmission gate set by its static
* select into its own inverter, so a ring cycle toggles en_b, the 16 pass-gate junctions on
* it and the selected row, never the gates of the other rows.
* whost is static while the ring runs. Its PMOS sits at the supply end, so en_mid stays
* charged, and is wide, so the stack costs little on the rise of en_b that ends the wordline.
xen_pw en_mid whost vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the trip's edge; two fingers share one drain on the line
xen_ps en_b snsb en_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
* the precharge's start backs the trip up, and wl_en low holds the line high
xen_pp en_b pd_n en_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_pe en_b wl_en en_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* three-high stack, the late input pd_n at the line and the static wl_en at the rail
xen_np en_b pd_n en_n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xen_ns en_n1 snsb en_n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xen_ne en_n2 wl_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* host access is static, so a minimum pull-down will do
xen_nh en_b whost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire estimate: enable line along 16 rows at 4 um pitch, 0.2 fF/um
cwire_en en_b vss 13f

* ROW 0
xselb0_p selb0 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselb0_n selb0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum pass gate, as it carries only the buffer's gate
xpass0_n row_b0 sel0 en_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass0_p row_b0 selb0 en_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds the buffer input high, so an unselected wordline sits at vss
xhold0 row_b0 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The load is two 0.42/0.15 access gates and 2 fF of wire, and 1.2 um rises in about
* 100 ps at ss_cold. hvt because 15 of these are idle with their PMOS off: at ff_hot a
* standard PMOS of the same drive would make the driver leak about 0.9 uA.
xbuf0_p wl0 row_b0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* the wordline must be off before the precharge draws through the cell
xbuf0_n wl0 row_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ROW 1
xselb1_p selb1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselb1_n selb1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass1_n row_b1 sel1 en_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass1_p row_b1 selb1 en_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold1 row_b1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf1_p wl1 row_b1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbuf1_n wl1 row_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ROW 2
xselb2_p selb2 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselb2_n selb2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass2_n row_b2 sel2 en_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass2_p row_b2 selb2 en_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2 row_b2 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf2_p wl2 row_b2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbuf2_n wl2 row_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ROW 3
xselb3_p selb3 sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselb3_n selb3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass3_n row_b3 sel3 en_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass3_p row_b3 selb3 en_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold3 row_b3 sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf3_p wl3 row_b3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbuf3_n wl3 row_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ROW 4
xselb4_p selb4 sel4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselb4_n selb4 sel4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass4_n row_b4 sel4 en_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass4_p row_b4 selb4 en_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold4 row_b4 sel4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf4_p wl4 row_b4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbuf4_n wl4 row_b4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ROW 5
xselb5_p selb5 sel5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselb5_n selb5 sel5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass5_n row_b5 sel5 en_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass5_p row_b5 selb5 en_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold5 row_b5 sel5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf5_p wl5 row_b5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbuf5_n wl5 row_b5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ROW 6
xselb6_p selb6 sel6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselb6_n selb6 sel6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass6_n row_b6 sel6 en_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass6_p row_b6 selb6 en_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold6 row_b6 sel6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf6_p wl6 row_b6 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbuf6_n wl6 row_b6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ROW 7
xselb7_p selb7 sel7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselb7_n selb7 sel7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass7_n row_b7 sel7 en_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass7_p row_b7 selb7 en_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold7 row_b7 sel7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf7_p wl7 row_b7 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbuf7_n wl7 row_b7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ROW 8
xselb8_p selb8 sel8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselb8_n selb8 sel8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass8_n row_b8 sel8 en_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass8_p row_b8 selb8 en_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold8 row_b8 sel8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf8_p wl8 row_b8 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbuf8_n wl8 row_b8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ROW 9
xselb9_p selb9 sel9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselb9_n selb9 sel9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass9_n row_b9 sel9 en_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass9_p row_b9 selb9 en_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold9 row_b9 sel9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf9_p wl9 row_b9 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbuf9_n wl9 row_b9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ROW 10
xselb10_p selb10 sel10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselb10_n selb10 sel10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass10_n row_b10 sel10 en_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass10_p row_b10 selb10 en_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold10 row_b10 sel10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf10_p wl10 row_b10 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbuf10_n wl10 row_b10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ROW 11
xselb11_p selb11 sel11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselb11_n selb11 sel11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass11_n row_b11 sel11 en_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass11_p row_b11 selb11 en_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold11 row_b11 sel11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf11_p wl11 row_b11 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbuf11_n wl11 row_b11 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ROW 12
xselb12_p selb12 sel12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselb12_n selb12 sel12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass12_n row_b12 sel12 en_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass12_p row_b12 selb12 en_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold12 row_b12 sel12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf12_p wl12 row_b12 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbuf12_n wl12 row_b12 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ROW 13
xselb13_p selb13 sel13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselb13_n selb13 sel13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass13_n row_b13 sel13 en_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass13_p row_b13 selb13 en_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold13 row_b13 sel13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf13_p wl13 row_b13 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbuf13_n wl13 row_b13 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ROW 14
xselb14_p selb14 sel14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselb14_n selb14 sel14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass14_n row_b14 sel14 en_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass14_p row_b14 selb14 en_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold14 row_b14 sel14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf14_p wl14 row_b14 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbuf14_n wl14 row_b14 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ROW 15
xselb15_p selb15 sel15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselb15_n selb15 sel15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass15_n row_b15 sel15 en_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass15_p row_b15 selb15 en_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold15 row_b15 sel15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf15_p wl15 row_b15 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbuf15_n wl15 row_b15 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
