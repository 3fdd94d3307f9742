Level shifter alone, flip into the bitline switch gates
* SUPPLIES
Vdd vdd 0 pwl(0 0 200n {vdd})
Vddh vddh 0 pwl(0 0 200n {vddh})
Vbl bias 0 {vdd}

* ENABLE, 1 KOHM DRIVER, 100 PS EDGES
Ven en_src 0 pwl(0 0 1u 0 1.0001u {vdd} 1.5u {vdd} 1.5001u 0)
Xren en_src en 0 sky130_fd_pr__res_high_po w=1 l=1.91

Xdut en en_h en_hb vdd vddh 0 rrm_lvlshift

* GATE WIRES, 20 FF EACH
Xwh en_h 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xwhb en_hb 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* SWITCH GATES OF BOTH BITLINES
* The bitlines sit precharged at vdd, and the switch wells follow vdd.
Xnt bias en_h bias 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnc bias en_h bias 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xpt bias en_hb bias vdd sky130_fd_pr__pfet_g5v0d10v5 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xpc bias en_hb bias vdd sky130_fd_pr__pfet_g5v0d10v5 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xwon vdd en_hb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xwbon vdd en_hb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.control
tran 10p 2u
let half_d = vecmax(v(vdd)) / 2
let half_h = vecmax(v(vddh)) / 2

* FLIP TIMES
meas tran t_hr TRIG v(en) VAL=$&half_d TD=0.9u RISE=1 TARG v(en_h) VAL=$&half_h TD=0.9u RISE=1
meas tran t_hbf TRIG v(en) VAL=$&half_d TD=0.9u RISE=1 TARG v(en_hb) VAL=$&half_h TD=0.9u FALL=1
meas tran t_hf TRIG v(en) VAL=$&half_d TD=1.4u FALL=1 TARG v(en_h) VAL=$&half_h TD=1.4u FALL=1
meas tran t_hbr TRIG v(en) VAL=$&half_d TD=1.4u FALL=1 TARG v(en_hb) VAL=$&half_h TD=1.4u RISE=1
let flip = max(max(t_hr, t_hbf), max(t_hf, t_hbr))
let flip_ns = flip * 1e9
echo "flip_ns = $&flip_ns"
.include $ROOT/benches/run_time.inc
.endc
.end
