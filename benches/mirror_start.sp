rrm_drive mirror start-up after busy
Vdd vdd 0 {vdd}
* ro_en and busy rise together at 10 ns; the host bias turns on through a 50 ns filter
Vro ro_src 0 pwl(0 0 10n 0 10.1n {vdd})
Rro ro_src ro_en 1k
Vbusy busy 0 pwl(0 0 10n 0 10.1n {vdd})
* no logic here, so the clock, reset and start drive only their resistors
.param start_delay=200n start_width=200n start_period=20u
.include $ROOT/benches/host.inc
* code 16 and the precharge off
Vc4 code4 0 {vdd}
Vpd pd_n 0 {vdd}
* rbl held mid-swing by an ammeter source, rblb at VDD
Vrbl rbl 0 {vdd - 0.3}
Vrblb rblb 0 {vdd}
xdrive pd_n 0 0 0 0 code4 ro_en ibias rbl rblb vdd 0 rrm_drive
* the precharge timer of rrm_restore also hangs on the gate line
xrestore 0 ro_en ibias pd_restore clk_ro restore_snsb vdd 0 rrm_restore
.tran 1n 3u
.control
run
let ileg = -i(vrbl)
meas tran i_final avg ileg from=2.8u to=3u
let error = abs(ileg/i_final - 1)
meas tran t_in when error=0.01 fall=last
let settle_ns = (t_in - 10n)*1e9
let leg_ua = i_final*1e6
echo "settle_ns = $&settle_ns"
echo "leg_ua = $&leg_ua"
.include $ROOT/benches/run_time.inc
.endc
.end
