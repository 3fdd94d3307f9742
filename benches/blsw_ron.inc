* SUPPLIES
Vdd vdd 0 pwl(0 0 1u {vdd_run})
Vddh vddh 0 pwl(0 0 1u {vddh_run})

* ENABLE, 1 KOHM DRIVER, 100 PS EDGES
Ven en_src 0 pwl(0 0 1.5u 0 1.5001u {vdd_run})
Xren en_src en 0 sky130_fd_pr__res_high_po w=1 l=1.91

* ON-RESISTANCE COPY
* Both gates see the same ramp from VDD - 0.6 V to VDD, with the rbl side 50 mV lower
Xls en en_h en_hb vdd vddh 0 rrm_lvlshift
Xsw bl blb rbl rblb en_h en_hb vdd 0 rrm_blsw
Vsweep sweep 0 pwl(0 0 1u {vdd_run - 0.6} 3u {vdd_run - 0.6} 9u {vdd_run})
Voffset low sweep -0.05
Xrb1 sweep bl_src 0 sky130_fd_pr__res_high_po w=1 l=1.91
Vib bl_src bl 0
Xrr1 rbl low 0 sky130_fd_pr__res_high_po w=1 l=1.91
Xrb2 sweep blb_src 0 sky130_fd_pr__res_high_po w=1 l=1.91
Vibb blb_src blb 0
Xrr2 rblb low 0 sky130_fd_pr__res_high_po w=1 l=1.91

* CAPACITANCE COPY
* bl is left open, so the charge of a 0.2 V step on rbl is the switch alone
Xls2 en en_h2 en_hb2 vdd vddh 0 rrm_lvlshift
Xsw2 bl2 blb2 rbl2 rblb2 en_h2 en_hb2 vdd 0 rrm_blsw
Vstep step 0 pwl(0 0 1u {vdd_run - 0.3} 5u {vdd_run - 0.3} 5.0001u {vdd_run - 0.1})
Xrs step step_r 0 sky130_fd_pr__res_high_po w=1 l=1.91
Vistep step_r rbl2 0
Xrrb2 rblb2 vdd 0 sky130_fd_pr__res_high_po w=0.35 l=9.06

* GATE WIRES, ESTIMATE 20 FF EACH
Xwh en_h 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xwhb en_hb 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xwh2 en_h2 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xwhb2 en_hb2 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.control
save v(sweep) v(bl) v(rbl) v(blb) v(rblb) i(Vib) i(Vibb) i(Vistep) v(rbl2) v(vdd)
tran 0.1n 9u
let vdd_end = vecmax(v(vdd))

* ON-RESISTANCE
let r_bl = (v(bl) - v(rbl)) / i(Vib)
let r_blb = (v(blb) - v(rblb)) / i(Vibb)
let at = vdd_end - 0.2
meas tran ron_bl FIND r_bl WHEN v(sweep)=$&at
meas tran ron_blb FIND r_blb WHEN v(sweep)=$&at
set worst_of = ( ron_bl ron_blb )
.include $ROOT/benches/worst.inc
let ron_kohm = worst / 1000
echo "ron_kohm = $&ron_kohm"
meas tran ron_max_bl MAX r_bl FROM=3.1u TO=9u
meas tran ron_max_blb MAX r_blb FROM=3.1u TO=9u
set worst_of = ( ron_max_bl ron_max_blb )
.include $ROOT/benches/worst.inc
let ron_max_kohm = worst / 1000
echo "ron_max_kohm = $&ron_max_kohm"

* RBL LOAD
meas tran q_step INTEG i(Vistep) FROM=4.9u TO=6u
meas tran q_rest INTEG i(Vistep) FROM=3.8u TO=4.9u
let c_rbl_ff = (q_step - q_rest) / 0.2 * 1e15
echo "c_rbl_ff = $&c_rbl_ff"
.include $ROOT/benches/run_time.inc
.endc
