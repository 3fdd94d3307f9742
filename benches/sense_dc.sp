rrm_sense DC trip point
Vdd vdd 0 {vdd}
Vrbl rbl 0 {vdd}
Ven en 0 {vdd}
xsense rbl sns vdd 0 rrm_sense
* next stage: the restore block's input
xrestore sns en 0 pd_n clk_ro restore_snsb vdd 0 rrm_restore
.dc Vrbl 0 2 1m
.control
run
let half = v(vdd)[0]/2
meas dc trip find v(rbl) when v(sns)=half
let trip_droop_v = v(vdd)[0] - trip
echo "trip_droop_v = $&trip_droop_v"
.include $ROOT/benches/run_time_dc.inc
.endc
.end
