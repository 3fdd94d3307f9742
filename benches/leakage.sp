Bitline leakage with the switches off

* SUPPLIES
Vdd vdd 0 pwl(0 0 1u {vdd})
Vddh vddh 0 pwl(0 0 1u {vddh})

* MONITOR IDLE
* ro_en, the code and wl_en held low by the logic through 1 kOhm; ibias off
Rro ro_en 0 1k
Rwl wl_en 0 1k
Rc0 code0 0 1k
Rc1 code1 0 1k
Rc2 code2 0 1k
Rc3 code3 0 1k
Rc4 code4 0 1k
Rib ibias 0 50meg

* SWITCHES AND THE BLOCKS ON RBL
* the precharge in rrm_drive holds rbl at VDD while the monitor is idle
xlvlshift ro_en en_h en_hb vdd vddh 0 rrm_lvlshift
xblsw bl blb rbl rblb en_h en_hb vdd 0 rrm_blsw
xsense rbl sns vdd 0 rrm_sense
xrestore sns ro_en ibias pd_n clk_ro restore_snsb vdd 0 rrm_restore
xdrive pd_n code0 code1 code2 code3 code4 ro_en ibias rbl rblb vdd 0 rrm_drive
xdiv clk_ro ro_en div_clk vdd 0 rrm_div
* wire estimates as in rrm_top
Cwire_rbl rbl 0 8f
Cwire_rblb rblb 0 8f

* HOST BITLINES
* 1 kOhm host drivers, 0 V then VDD, with ammeters into bl and blb
Vhost host 0 pwl(0 0 1u 0 10u 0 10.1u {vdd})
Rb host bl_src 1k
Vib bl_src bl 0
Rbb host blb_src 1k
Vibb blb_src blb 0

.option abstol=1e-15
.control
save i(Vib) i(Vibb) v(rbl)
tran 1n 20u
meas tran i_bl_low avg i(Vib) from=8u to=9.9u
meas tran i_blb_low avg i(Vibb) from=8u to=9.9u
meas tran i_bl_high avg i(Vib) from=18u to=19.9u
meas tran i_blb_high avg i(Vibb) from=18u to=19.9u
set worst_of = ( i_bl_low i_blb_low i_bl_high i_blb_high )
set worst_abs
.include $ROOT/benches/worst.inc
let bitline_na = worst * 1e9
echo "bitline_na = $&bitline_na"
.include $ROOT/benches/run_time.inc
.endc
.end
