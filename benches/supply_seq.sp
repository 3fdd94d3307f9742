Switches idle through both supply orders while the host drives its bitlines

* HOST BITLINES, 1 KOHM DRIVERS
* The host starts once the first supply is up: precharge, then bl written low, then blb
Vhost host 0 pwl(0 0 14u 0 14.0001u {vdd} 20u {vdd} 20.0001u 0 30u 0 30.0001u {vdd})
Vhostb hostb 0 pwl(0 0 14u 0 14.0001u {vdd} 30u {vdd} 30.0001u 0)

* CASE A1: VDD FIRST, VDDH HELD AT 0 V BY 10 KOHM
Vdd_a1 vdd_a1 0 pwl(0 0 2u 0 12u {vdd})
Vih_a1 vddh_a1 vddh_a1_r 0
Xoff_a1 vddh_a1_r 0 0 sky130_fd_pr__res_high_po w=0.35 l=9.06
Xls_a1 en_a1 en_h_a1 en_hb_a1 vdd_a1 vddh_a1 0 rrm_lvlshift
Xsw_a1 bl_a1 blb_a1 rbl_a1 rblb_a1 en_h_a1 en_hb_a1 vdd_a1 0 rrm_blsw

* CASE A2: VDD FIRST, VDDH FLOATING ON 100 MOHM
Vdd_a2 vdd_a2 0 pwl(0 0 2u 0 12u {vdd})
Vih_a2 vddh_a2 vddh_a2_r 0
Xoff_a2 vddh_a2_r 0 0 sky130_fd_pr__res_high_po w=0.35 l=100000
Xls_a2 en_a2 en_h_a2 en_hb_a2 vdd_a2 vddh_a2 0 rrm_lvlshift
Xsw_a2 bl_a2 blb_a2 rbl_a2 rblb_a2 en_h_a2 en_hb_a2 vdd_a2 0 rrm_blsw

* CASE B: VDDH FIRST, VDD HELD AT 0 V BY 10 KOHM
Vddh_b vddh_b_s 0 pwl(0 0 2u 0 12u {vddh})
Vih_b vddh_b_s vddh_b 0
Xoff_b vdd_b 0 0 sky130_fd_pr__res_high_po w=0.35 l=9.06
Xls_b en_b en_h_b en_hb_b vdd_b vddh_b 0 rrm_lvlshift
Xsw_b bl_b blb_b rbl_b rblb_b en_h_b en_hb_b vdd_b 0 rrm_blsw

* COMMON PER CASE: ENABLE LOW, HOST DRIVERS, HOST COLUMN, RBL
* rbl and rblb are held at the monitor's vdd through 10 kOhm in place of the precharge block
.subckt host_side host hostb bl_src blb_src bl blb rbl rblb en vdd
Xren en 0 0 sky130_fd_pr__res_high_po w=1 l=1.91
Xrb host bl_src 0 sky130_fd_pr__res_high_po w=1 l=1.91
Xrbb hostb blb_src 0 sky130_fd_pr__res_high_po w=1 l=1.91
* host column, estimate 100 fF each
Xcb bl 0 sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
Xcbb blb 0 sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
Xrr rbl vdd 0 sky130_fd_pr__res_high_po w=0.35 l=9.06
Xrrb rblb vdd 0 sky130_fd_pr__res_high_po w=0.35 l=9.06
.ends host_side
Xh_a1 host hostb bl_src_a1 blb_src_a1 bl_a1 blb_a1 rbl_a1 rblb_a1 en_a1 vdd_a1 host_side
Vib_a1 bl_src_a1 bl_a1 0
Vibb_a1 blb_src_a1 blb_a1 0
Xh_a2 host hostb bl_src_a2 blb_src_a2 bl_a2 blb_a2 rbl_a2 rblb_a2 en_a2 vdd_a2 host_side
Vib_a2 bl_src_a2 bl_a2 0
Vibb_a2 blb_src_a2 blb_a2 0
Xh_b host hostb bl_src_b blb_src_b bl_b blb_b rbl_b rblb_b en_b vdd_b host_side
Vib_b bl_src_b bl_b 0
Vibb_b blb_src_b blb_b 0

* GATE WIRES, ESTIMATE 20 FF EACH
Xwh_a1 en_h_a1 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xwhb_a1 en_hb_a1 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xwh_a2 en_h_a2 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xwhb_a2 en_hb_a2 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xwh_b en_h_b 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xwhb_b en_hb_b 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Gear damps the ringing that trapezoidal steps of 1 ns leave in the bitline currents after
* each host edge, which would otherwise read as settled current
.option abstol=1e-15 method=gear
.control
save v(en_h_a1) v(en_h_a2) v(en_h_b) v(vddh_a2) v(vdd_b) i(Vih_a1) i(Vih_a2) i(Vih_b)
+ i(Vib_a1) i(Vibb_a1) i(Vib_a2) i(Vibb_a2) i(Vib_b) i(Vibb_b)
tran 1n 40u

* BITLINE CURRENT IN THE SETTLED WINDOWS BETWEEN HOST EDGES
* The supply ramps couple a few nA into bl through the gate overlap, so they are reported apart
let i_vib_a1 = abs(i(Vib_a1))
meas tran ibl1 MAX i_vib_a1 FROM=12.5u TO=13.9u
meas tran ibl2 MAX i_vib_a1 FROM=15u TO=19.9u
meas tran ibl3 MAX i_vib_a1 FROM=21u TO=29.9u
meas tran ibl4 MAX i_vib_a1 FROM=31u TO=39.9u
let i_vibb_a1 = abs(i(Vibb_a1))
meas tran ibl5 MAX i_vibb_a1 FROM=12.5u TO=13.9u
meas tran ibl6 MAX i_vibb_a1 FROM=15u TO=19.9u
meas tran ibl7 MAX i_vibb_a1 FROM=21u TO=29.9u
meas tran ibl8 MAX i_vibb_a1 FROM=31u TO=39.9u
let i_vib_a2 = abs(i(Vib_a2))
meas tran ibl9 MAX i_vib_a2 FROM=12.5u TO=13.9u
meas tran ibl10 MAX i_vib_a2 FROM=15u TO=19.9u
meas tran ibl11 MAX i_vib_a2 FROM=21u TO=29.9u
meas tran ibl12 MAX i_vib_a2 FROM=31u TO=39.9u
let i_vibb_a2 = abs(i(Vibb_a2))
meas tran ibl13 MAX i_vibb_a2 FROM=12.5u TO=13.9u
meas tran ibl14 MAX i_vibb_a2 FROM=15u TO=19.9u
meas tran ibl15 MAX i_vibb_a2 FROM=21u TO=29.9u
meas tran ibl16 MAX i_vibb_a2 FROM=31u TO=39.9u
let i_vib_b = abs(i(Vib_b))
meas tran ibl17 MAX i_vib_b FROM=12.5u TO=13.9u
meas tran ibl18 MAX i_vib_b FROM=15u TO=19.9u
meas tran ibl19 MAX i_vib_b FROM=21u TO=29.9u
meas tran ibl20 MAX i_vib_b FROM=31u TO=39.9u
let i_vibb_b = abs(i(Vibb_b))
meas tran ibl21 MAX i_vibb_b FROM=12.5u TO=13.9u
meas tran ibl22 MAX i_vibb_b FROM=15u TO=19.9u
meas tran ibl23 MAX i_vibb_b FROM=21u TO=29.9u
meas tran ibl24 MAX i_vibb_b FROM=31u TO=39.9u
set worst_of = ( ibl1 ibl2 ibl3 ibl4 ibl5 ibl6 ibl7 ibl8 ibl9 ibl10 ibl11 ibl12 ibl13 ibl14 ibl15 ibl16 ibl17 ibl18 ibl19 ibl20 ibl21 ibl22 ibl23 ibl24 )
.include $ROOT/benches/worst.inc
let i_bl_max_na = worst * 1e9
echo "i_bl_max_na = $&i_bl_max_na"

meas tran ibl_ramp_b MAX i_vib_b FROM=1u TO=12.5u
meas tran ibl_ramp_a1 MAX i_vib_a1 FROM=1u TO=12.5u
set worst_of = ( ibl_ramp_b ibl_ramp_a1 )
.include $ROOT/benches/worst.inc
let i_bl_ramp_na = worst * 1e9
echo "i_bl_ramp_na = $&i_bl_ramp_na"

* VDDH CURRENT OVER THE WHOLE RUN
let ivh_a1 = abs(i(Vih_a1))
let ivh_a2 = abs(i(Vih_a2))
let ivh_b = abs(i(Vih_b))
meas tran ivh1 MAX ivh_a1 FROM=0 TO=40u
meas tran ivh2 MAX ivh_a2 FROM=0 TO=40u
meas tran ivh3 MAX ivh_b FROM=0 TO=40u
set worst_of = ( ivh1 ivh2 ivh3 )
.include $ROOT/benches/worst.inc
let i_vddh_max_ua = worst * 1e6
echo "i_vddh_max_ua = $&i_vddh_max_ua"

* EN_H WHILE IDLE
meas tran enh1 MAX v(en_h_a1) FROM=0 TO=40u
meas tran enh2 MAX v(en_h_a2) FROM=0 TO=40u
meas tran enh3 MAX v(en_h_b) FROM=0 TO=40u
set worst_of = ( enh1 enh2 enh3 )
.include $ROOT/benches/worst.inc
let en_h_max_v = worst
echo "en_h_max_v = $&en_h_max_v"

* ABSENT SUPPLIES
meas tran vddh_float_v MAX v(vddh_a2) FROM=0 TO=40u
meas tran vdd_absent_v MAX v(vdd_b) FROM=0 TO=40u
.include $ROOT/benches/run_time.inc
.endc
.end
