rrm_sense DC trip, block alone

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* RBL
* A 2 us ramp of 1.2 V keeps rbl quasi-static, so the crossing is the DC trip.
vrbl rbl_src 0 pwl(0 {vdd} 5n {vdd} 2.005u {vdd - 1.2})
rrbl rbl_src rbl 1k
crbl rbl vss 200f

xsense rbl sns vdd vss rrm_sense

* LOAD
* the restore block's first inverter
xsns_p snsb sns vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsns_n snsb sns vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.tran 1n 2.2u 0 1n
.control
run
let half = v(vdd)[0]/2
meas tran t_trip when v(sns)=half rise=1
meas tran v_trip find v(rbl) at=t_trip
let trip_droop_v = v(vdd)[0] - v_trip
echo "trip_droop_v = $&trip_droop_v"
.include $ROOT/benches/run_time.inc
.endc
.end
