Bitline switch alone, on-resistance at VDD - 0.2 V

* SUPPLIES
Vdd vdd 0 {vdd}

* ENABLE PAIR
* 2 kOhm drivers with 1 ns edges and 20 fF of wire each, as from the level shifter
Ven_h en_h_src 0 pwl(0 0 1u 0 1.001u {vddh})
Ren_h en_h_src en_h 2k
Cen_h en_h 0 20f
Ven_hb en_hb_src 0 pwl(0 {vddh} 1u {vddh} 1.001u 0)
Ren_hb en_hb_src en_hb 2k
Cen_hb en_hb 0 20f

* SWITCH
xblsw bl blb rbl rblb en_h en_hb vdd 0 rrm_blsw

* HOST SIDE
* 1 kOhm drivers 25 mV above VDD - 0.2 V, with ammeters, and 100 fF of column each
Vhost host 0 {vdd - 0.175}
Rb host bl_src 1k
Vib bl_src bl 0
Rbb host blb_src 1k
Vibb blb_src blb 0
Cbl bl 0 100f
Cblb blb 0 100f

* MONITOR SIDE
* 1 kOhm to 25 mV below VDD - 0.2 V, and the sensing inverter, drive and wire on rbl (60 fF)
Vmon mon 0 {vdd - 0.225}
Rr rbl mon 1k
Rrb rblb mon 1k
Crbl rbl 0 60f
Crblb rblb 0 60f

.control
save v(bl) v(rbl) v(blb) v(rblb) i(Vib) i(Vibb)
tran 1n 3u
let r_bl = (v(bl) - v(rbl)) / i(Vib)
let r_blb = (v(blb) - v(rblb)) / i(Vibb)
meas tran ron_bl FIND r_bl AT=2.9u
meas tran ron_blb FIND r_blb AT=2.9u
let ron_kohm = ron_bl / 1000
if ron_blb > ron_bl
  let ron_kohm = ron_blb / 1000
end
echo "ron_kohm = $&ron_kohm"
.include $ROOT/benches/run_time.inc
.endc
.end
