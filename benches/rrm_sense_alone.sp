rrm_sense DC trip, block alone

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* ENABLES
* Logic drivers with 100 ps edges behind 1 kOhm, raised before rbl moves.
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
rwl_en en_src wl_en 1k
rro_en en_src ro_en 1k
vpd pd_src 0 {vdd}
rpd_n pd_src pd_n 1k

* RBL
* A 2 us ramp of 1.2 V keeps rbl quasi-static, so the crossing is the DC trip.
vrbl rbl_src 0 pwl(0 {vdd} 5n {vdd} 2.005u {vdd - 1.2})
rrbl rbl_src rbl 1k
crbl rbl vss 200f

xsense rbl wl_en ro_en pd_n sns wlg vdd vss rrm_sense

* LOADS
* sns: the restoring inverter's input, wlg: the wordline driver's input
xsns_p sns_b sns vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsns_n sns_b sns vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlg_p wlg_b wlg vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwlg_n wlg_b wlg vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

.tran 1n 2.2u 0 1n
.control
run
let half = v(vdd)[0]/2
meas tran t_trip when v(sns)=half rise=1
meas tran v_trip find v(rbl) at=t_trip
meas tran wlg_before_v find v(wlg) at=100n
meas tran wlg_after_v find v(wlg) at=2.2u
let trip_droop_v = v(vdd)[0] - v_trip
echo "trip_droop_v = $&trip_droop_v"
echo "wlg_before_v = $&wlg_before_v"
echo "wlg_after_v = $&wlg_after_v"
.include $ROOT/benches/run_time.inc
.endc
.end
