* SUPPLIES
Vdd vdd 0 pwl(0 0 1u {vdd_run})
Vddh vddh 0 pwl(0 0 1u {vddh_run})
Vbias bias 0 {vdd_run}

* ENABLE, 1 KOHM DRIVER, 100 PS EDGES
Ven en_src 0 pwl(0 0 5u 0 5.0001u {vdd_run} 10u {vdd_run} 10.0001u 0)
Xren en_src en 0 sky130_fd_pr__res_high_po w=1 l=1.91

* LEVEL SHIFTER INTO THE SWITCH GATES
Xls en en_h en_hb vdd vddh 0 rrm_lvlshift
Xsw bl blb rbl rblb en_h en_hb vdd 0 rrm_blsw

* GATE WIRES, ESTIMATE 20 FF EACH
Xwh en_h 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xwhb en_hb 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* BITLINES PRECHARGED THROUGH 10 KOHM
Xrbl bl bias 0 sky130_fd_pr__res_high_po w=0.35 l=9.06
Xrblb blb bias 0 sky130_fd_pr__res_high_po w=0.35 l=9.06
Xrrbl rbl bias 0 sky130_fd_pr__res_high_po w=0.35 l=9.06
Xrrblb rblb bias 0 sky130_fd_pr__res_high_po w=0.35 l=9.06

.control
save v(en) v(en_h) v(en_hb) v(vdd) v(vddh) i(Vdd) i(Vddh)
tran 0.1n 15u
let half_d = vecmax(v(vdd)) / 2
let half_h = vecmax(v(vddh)) / 2

* FLIP TIMES
meas tran t_hr TRIG v(en) VAL=$&half_d TD=4u RISE=1 TARG v(en_h) VAL=$&half_h TD=4u RISE=1
meas tran t_hbf TRIG v(en) VAL=$&half_d TD=4u RISE=1 TARG v(en_hb) VAL=$&half_h TD=4u FALL=1
meas tran t_hf TRIG v(en) VAL=$&half_d TD=9u FALL=1 TARG v(en_h) VAL=$&half_h TD=9u FALL=1
meas tran t_hbr TRIG v(en) VAL=$&half_d TD=9u FALL=1 TARG v(en_hb) VAL=$&half_h TD=9u RISE=1
set worst_of = ( t_hr t_hbf t_hf t_hbr )
.include $ROOT/benches/worst.inc
let flip_ns = worst * 1e9
echo "flip_ns = $&flip_ns"

* STATIC CURRENTS, OFF THEN ON THEN OFF AGAIN
meas tran ih_off1 AVG i(Vddh) FROM=3u TO=4.9u
meas tran id_off1 AVG i(Vdd) FROM=3u TO=4.9u
meas tran ih_on AVG i(Vddh) FROM=8u TO=9.9u
meas tran id_on AVG i(Vdd) FROM=8u TO=9.9u
meas tran ih_off2 AVG i(Vddh) FROM=13u TO=14.9u
meas tran id_off2 AVG i(Vdd) FROM=13u TO=14.9u
set worst_of = ( ih_off1 id_off1 ih_on id_on ih_off2 id_off2 )
set worst_abs
.include $ROOT/benches/worst.inc
let static_na = worst * 1e9
echo "static_na = $&static_na"

* POWER-UP STATE
meas tran en_h_start_v MAX v(en_h) FROM=1u TO=4.9u
.include $ROOT/benches/run_time.inc
.endc
