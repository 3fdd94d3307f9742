rrm_sense trip on the deasserted slope
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* rbl falls by 0.9 V in 12 ns, the deasserted discharge slope, through 1 kOhm
Vrbl rbl_src 0 pwl(0 {vdd} 5n {vdd} 17n {vdd - 0.9})
Rrbl rbl_src rbl 1k
xsense rbl en en pd_n sns wlg vdd 0 rrm_sense
* leg mirror gate line for the restore block's precharge timer, 6 uA into ten units
Ibias vdd ibias 6u
Xbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=16 nf=10 ad=1.45 as=1.45 pd=15.8 ps=15.8
xrestore sns en ibias pd_n clk_ro restore_snsb vdd 0 rrm_restore
* wordline driver input as the wlg load
xwlg_p wlg_b wlg vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xwlg_n wlg_b wlg 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
.tran 10p 20n
.control
run
let half = v(vdd)[0]/2
meas tran t_trip when v(sns)=half rise=1
meas tran v_trip find v(rbl) at=t_trip
let dynamic_droop_v = v(vdd)[0] - v_trip
meas tran t_wlg when v(wlg)=half fall=1
let wlg_delay_ps = (t_wlg - t_trip)*1e12
echo "dynamic_droop_v = $&dynamic_droop_v"
echo "wlg_delay_ps = $&wlg_delay_ps"
.endc
.end
