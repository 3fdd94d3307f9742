rrm_sense trip on the deasserted slope
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* rbl falls by 0.9 V in 12 ns, the deasserted discharge slope, through 1 kOhm
Vrbl rbl_src 0 pwl(0 {vdd} 5n {vdd} 17n {vdd - 0.9})
Rrbl rbl_src rbl 1k
xsense rbl sns vdd 0 rrm_sense
* leg mirror gate line for the restore block's precharge timer, 6 uA into ten units
Ibias vdd ibias 6u
Xbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=16 nf=10 ad=1.45 as=1.45 pd=15.8 ps=15.8
xrestore sns en ibias pd_n clk_ro restore_snsb vdd 0 rrm_restore
* the wordline driver's enable gate as the snsb load
xen_p en_b restore_snsb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xen_n en_b restore_snsb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.tran 10p 20n
.control
run
let half = v(vdd)[0]/2
meas tran t_trip when v(sns)=half rise=1
meas tran v_trip find v(rbl) at=t_trip
let dynamic_droop_v = v(vdd)[0] - v_trip
meas tran t_snsb when v(restore_snsb)=half fall=1
let snsb_delay_ps = (t_snsb - t_trip)*1e12
echo "dynamic_droop_v = $&dynamic_droop_v"
echo "snsb_delay_ps = $&snsb_delay_ps"
.include $ROOT/benches/run_time.inc
.endc
.end
