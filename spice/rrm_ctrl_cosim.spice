.subckt rrm_ctrl_cosim clk rst_n start recal row0 row1 row2 row3 window0 window1 target0 target1
+ target2 target3 target4 target5 target6 target7 target8 target9 div_clk busy done code0 code1
+ code2 code3 code4 count_off0 count_off1 count_off2 count_off3 count_off4 count_off5 count_off6
+ count_off7 count_off8 count_off9 count_off10 count_off11 count_on0 count_on1 count_on2
+ count_on3 count_on4 count_on5 count_on6 count_on7 count_on8 count_on9 count_on10 count_on11
+ status0 status1 ro_en wl_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 vdd vss params: vlogic={vdd}

* LOGIC
* Build the image first with make rtl, which adds the clock gate's model to rtl/rrm_ctrl.sv.
* signoff links the $ROOT path below into the run folder, since ngspice lowers
* the case of a path in sim_args.
.model rrm_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rrm_ctrl.vvp"]
alogic [d_clk d_rst_n d_start d_recal d_row3 d_row2 d_row1 d_row0 d_window1 d_window0 d_target9 d_target8 d_target7 d_target6 d_target5 d_target4 d_target3 d_target2 d_target1 d_target0 d_div_clk] [d_busy d_done d_code4 d_code3 d_code2 d_code1 d_code0 d_count_off11 d_count_off10 d_count_off9 d_count_off8 d_count_off7 d_count_off6 d_count_off5 d_count_off4 d_count_off3 d_count_off2 d_count_off1 d_count_off0 d_count_on11 d_count_on10 d_count_on9 d_count_on8 d_count_on7 d_count_on6 d_count_on5 d_count_on4 d_count_on3 d_count_on2 d_count_on1 d_count_on0 d_status1 d_status0 d_ro_en d_wl_en d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] rrm_ctrl_logic

* INPUT BRIDGES
* One threshold at half the supply, so the logic never sees x on a clock
* edge (0 to x and x to 1 would both be rising edges).
.model rrm_ctrl_in adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p
ainputs [clk rst_n start recal row3 row2 row1 row0 window1 window0 target9 target8 target7 target6 target5 target4 target3 target2 target1 target0 div_clk] [d_clk d_rst_n d_start d_recal d_row3 d_row2 d_row1 d_row0 d_window1 d_window0 d_target9 d_target8 d_target7 d_target6 d_target5 d_target4 d_target3 d_target2 d_target1 d_target0 d_div_clk] rrm_ctrl_in

* OUTPUT BRIDGES
.model rrm_ctrl_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=10p t_fall=10p
aoutputs [d_busy d_done d_code4 d_code3 d_code2 d_code1 d_code0 d_count_off11 d_count_off10 d_count_off9 d_count_off8 d_count_off7 d_count_off6 d_count_off5 d_count_off4 d_count_off3 d_count_off2 d_count_off1 d_count_off0 d_count_on11 d_count_on10 d_count_on9 d_count_on8 d_count_on7 d_count_on6 d_count_on5 d_count_on4 d_count_on3 d_count_on2 d_count_on1 d_count_on0 d_status1 d_status0 d_ro_en d_wl_en d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] [b_busy b_done b_code4 b_code3 b_code2 b_code1 b_code0 b_count_off11 b_count_off10 b_count_off9 b_count_off8 b_count_off7 b_count_off6 b_count_off5 b_count_off4 b_count_off3 b_count_off2 b_count_off1 b_count_off0 b_count_on11 b_count_on10 b_count_on9 b_count_on8 b_count_on7 b_count_on6 b_count_on5 b_count_on4 b_count_on3 b_count_on2 b_count_on1 b_count_on0 b_status1 b_status0 b_ro_en b_wl_en b_sel15 b_sel14 b_sel13 b_sel12 b_sel11 b_sel10 b_sel9 b_sel8 b_sel7 b_sel6 b_sel5 b_sel4 b_sel3 b_sel2 b_sel1 b_sel0] rrm_ctrl_out

* OUTPUT IMPEDANCE
* Poly resistors of about 1 kOhm at the typical corner stand for the
* standard-cell drivers.
xrout_busy b_busy busy sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_done b_done done sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_code4 b_code4 code4 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_code3 b_code3 code3 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_code2 b_code2 code2 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_code1 b_code1 code1 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_code0 b_code0 code0 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_off11 b_count_off11 count_off11 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_off10 b_count_off10 count_off10 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_off9 b_count_off9 count_off9 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_off8 b_count_off8 count_off8 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_off7 b_count_off7 count_off7 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_off6 b_count_off6 count_off6 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_off5 b_count_off5 count_off5 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_off4 b_count_off4 count_off4 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_off3 b_count_off3 count_off3 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_off2 b_count_off2 count_off2 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_off1 b_count_off1 count_off1 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_off0 b_count_off0 count_off0 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_on11 b_count_on11 count_on11 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_on10 b_count_on10 count_on10 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_on9 b_count_on9 count_on9 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_on8 b_count_on8 count_on8 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_on7 b_count_on7 count_on7 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_on6 b_count_on6 count_on6 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_on5 b_count_on5 count_on5 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_on4 b_count_on4 count_on4 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_on3 b_count_on3 count_on3 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_on2 b_count_on2 count_on2 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_on1 b_count_on1 count_on1 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_count_on0 b_count_on0 count_on0 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_status1 b_status1 status1 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_status0 b_status0 status0 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_ro_en b_ro_en ro_en sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_wl_en b_wl_en wl_en sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_sel15 b_sel15 sel15 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_sel14 b_sel14 sel14 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_sel13 b_sel13 sel13 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_sel12 b_sel12 sel12 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_sel11 b_sel11 sel11 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_sel10 b_sel10 sel10 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_sel9 b_sel9 sel9 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_sel8 b_sel8 sel8 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_sel7 b_sel7 sel7 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_sel6 b_sel6 sel6 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_sel5 b_sel5 sel5 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_sel4 b_sel4 sel4 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_sel3 b_sel3 sel3 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_sel2 b_sel2 sel2 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_sel1 b_sel1 sel1 sky130_fd_pr__res_generic_po w=0.33 l=5.7
xrout_sel0 b_sel0 sel0 sky130_fd_pr__res_generic_po w=0.33 l=5.7
.ends rrm_ctrl_cosim
