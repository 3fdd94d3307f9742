rrm_drive leg current at code 16, block alone

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* HOST BIAS
* 6 uA with a 50 MOhm output impedance, as the host's bias generator
ibias vdd ibias 6u
rbias ibias vss 50meg

* CONTROLS
* Logic levels behind 1 kOhm: code 16, ro_en high, precharge off
vhigh high 0 {vdd}
vlow low 0 0
vro ro_src 0 {vdd}
rro_en ro_src ro_en 1k
rpd_n high pd_n 1k
rcode0 low code0 1k
rcode1 low code1 1k
rcode2 low code2 1k
rcode3 low code3 1k
rcode4 high code4 1k

* BITLINES
* rbl held 0.3 V below VDD through the ammeter, rblb at VDD
vrbl rbl 0 {vdd - 0.3}
vrblb rblb 0 {vdd}

xdrive pd_n code0 code1 code2 code3 code4 ro_en ibias rbl rblb vdd vss rrm_drive

.control
op
let leg_ua = -i(vrbl) * 1e6
let ibias_v = v(ibias)
echo "leg_ua = $&leg_ua"
echo "ibias_v = $&ibias_v"

* ro_en low
alter vro dc = 0
op
let leg_off_na = -i(vrbl) * 1e9
echo "leg_off_na = $&leg_off_na"
.include $ROOT/benches/run_time_dc.inc
.endc
.end
