rrm_cell6t read current, read stability and host write
.include $ROOT/spice/rrm_column.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcell vcell 0 1.8

* DC READ CURRENT
* Lone cells hold q at 0 with bl, blb and wl tied to vdd, one at VCELL 1.8 V and the
* others down the VCELL sweep, where read disturb pulls the read current down.
vbl_read bl_read 0 {vdd}
vbl_low bl_low 0 {vdd}
vbl_1v2 bl_1v2 0 {vdd}
vbl_1v0 bl_1v0 0 {vdd}
vbl_0v8 bl_0v8 0 {vdd}
vbl_0v7 bl_0v7 0 {vdd}
vblb_read blb_read 0 {vdd}
vwl_read wl_read 0 {vdd}
vvcell_low vcell_low 0 0.9
vvcell_1v2 vcell_1v2 0 1.2
vvcell_1v0 vcell_1v0 0 1.0
vvcell_0v8 vcell_0v8 0 0.8
vvcell_0v7 vcell_0v7 0 0.7
xread bl_read blb_read wl_read vcell vss rrm_cell6t
xread_low bl_low blb_read wl_read vcell_low vss rrm_cell6t
xread_1v2 bl_1v2 blb_read wl_read vcell_1v2 vss rrm_cell6t
xread_1v0 bl_1v0 blb_read wl_read vcell_1v0 vss rrm_cell6t
xread_0v8 bl_0v8 blb_read wl_read vcell_0v8 vss rrm_cell6t
xread_0v7 bl_0v7 blb_read wl_read vcell_0v7 vss rrm_cell6t
.ic v(xread.q)=0 v(xread.qb)=1.8 v(xread_low.q)=0 v(xread_low.qb)=0.9
.ic v(xread_1v2.q)=0 v(xread_1v2.qb)=1.2 v(xread_1v0.q)=0 v(xread_1v0.qb)=1.0
.ic v(xread_0v8.q)=0 v(xread_0v8.qb)=0.8 v(xread_0v7.q)=0 v(xread_0v7.qb)=0.7

* HOST BITLINE DRIVERS
* Inverters stand for the host write drivers; their inputs have 100 ps edges.
* bl goes low for the write of 0, blb for the write of 1, and both stay high through the read.
vdrive_bl drive_bl 0 pwl(0 0 5n 0 5.1n {vdd} 35n {vdd} 35.1n 0)
vdrive_blb drive_blb 0 pwl(0 0 1070n 0 1070.1n {vdd} 1100n {vdd} 1100.1n 0)
xhost_bl_p bl drive_bl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhost_bl_n bl drive_bl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhost_blb_p blb drive_blb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhost_blb_n blb drive_blb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WORDLINE DRIVER
* Row 0 selected. whost opens it for the write of 0 (10 to 30 ns), the 1 us read
* (50 to 1050 ns) and the write of 1 (1075 to 1095 ns). The ring's enable inputs stay low.
vwhost whost 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 1050n {vdd} 1050.1n 0 1075n 0 1075.1n {vdd} 1095n {vdd} 1095.1n 0)
vsel0 sel0 0 {vdd}
vsel_off sel_off 0 0
vring_en ring_en 0 0
xdrv sel0 sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off ring_en ring_en ring_en whost wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss rrm_wldrv
* Wire estimate: wordline from driver across the row, 10 um at 0.2 fF/um.
cwire_wl0 wl0 vss 2f
cwire_wl1 wl1 vss 2f
cwire_wl2 wl2 vss 2f
cwire_wl3 wl3 vss 2f
cwire_wl4 wl4 vss 2f
cwire_wl5 wl5 vss 2f
cwire_wl6 wl6 vss 2f
cwire_wl7 wl7 vss 2f
cwire_wl8 wl8 vss 2f
cwire_wl9 wl9 vss 2f
cwire_wl10 wl10 vss 2f
cwire_wl11 wl11 vss 2f
cwire_wl12 wl12 vss 2f
cwire_wl13 wl13 vss 2f
cwire_wl14 wl14 vss 2f
cwire_wl15 wl15 vss 2f

* COLUMN
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vcell vss rrm_column
.ic v(xcol.xcell0.q)=1.8 v(xcol.xcell0.qb)=0 v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)=1.8 v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)=1.8 v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)=1.8
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)=1.8 v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)=1.8 v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)=1.8 v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)=1.8
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)=1.8 v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)=1.8 v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)=1.8 v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)=1.8
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)=1.8 v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)=1.8 v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)=1.8 v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)=1.8

* BITLINE CAPACITANCE
* A second column with every wordline off; bl is ramped and the charge drawn gives its capacitance.
vramp bl_ramp 0 pwl(0 0 1110n 0 1111n {vdd})
vblb_ramp blb_ramp 0 {vdd}
xcap bl_ramp blb_ramp vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vcell vss rrm_column
.ic v(xcap.xcell0.q)=0 v(xcap.xcell0.qb)=1.8 v(xcap.xcell1.q)=1.8 v(xcap.xcell1.qb)=0 v(xcap.xcell2.q)=0 v(xcap.xcell2.qb)=1.8 v(xcap.xcell3.q)=1.8 v(xcap.xcell3.qb)=0
.ic v(xcap.xcell4.q)=0 v(xcap.xcell4.qb)=1.8 v(xcap.xcell5.q)=1.8 v(xcap.xcell5.qb)=0 v(xcap.xcell6.q)=0 v(xcap.xcell6.qb)=1.8 v(xcap.xcell7.q)=1.8 v(xcap.xcell7.qb)=0
.ic v(xcap.xcell8.q)=0 v(xcap.xcell8.qb)=1.8 v(xcap.xcell9.q)=1.8 v(xcap.xcell9.qb)=0 v(xcap.xcell10.q)=0 v(xcap.xcell10.qb)=1.8 v(xcap.xcell11.q)=1.8 v(xcap.xcell11.qb)=0
.ic v(xcap.xcell12.q)=0 v(xcap.xcell12.qb)=1.8 v(xcap.xcell13.q)=1.8 v(xcap.xcell13.qb)=0 v(xcap.xcell14.q)=0 v(xcap.xcell14.qb)=1.8 v(xcap.xcell15.q)=1.8 v(xcap.xcell15.qb)=0

.control
save v(xcol.xcell0.q) v(xcol.xcell0.qb) i(vbl_read) i(vbl_low) i(vbl_1v2) i(vbl_1v0) i(vbl_0v8) i(vbl_0v7) i(vramp) v(vdd)
tran 0.1n 1120n

meas tran i_read avg i(vbl_read) from=900n to=1000n
meas tran i_read_low avg i(vbl_low) from=900n to=1000n
let i_read_ua = -i_read * 1e6
let i_read_0v9_ua = -i_read_low * 1e6

* VCELL SWEEP
meas tran i_1v2 avg i(vbl_1v2) from=900n to=1000n
meas tran i_1v0 avg i(vbl_1v0) from=900n to=1000n
meas tran i_0v8 avg i(vbl_0v8) from=900n to=1000n
meas tran i_0v7 avg i(vbl_0v7) from=900n to=1000n
let i_read_1v2_ua = -i_1v2 * 1e6
let i_read_1v0_ua = -i_1v0 * 1e6
let i_read_0v8_ua = -i_0v8 * 1e6
let i_read_0v7_ua = -i_0v7 * 1e6

meas tran q_write0 find v(xcol.xcell0.q) at=45n
meas tran qb_write0 find v(xcol.xcell0.qb) at=45n
meas tran q_read find v(xcol.xcell0.q) at=1060n
meas tran qb_read find v(xcol.xcell0.qb) at=1060n
meas tran q_write1 find v(xcol.xcell0.q) at=1108n
meas tran qb_write1 find v(xcol.xcell0.qb) at=1108n
let write0_ok = (q_write0 lt 0.9) * (qb_write0 gt 0.9)
let read_flip = 1 - (q_read lt 0.9) * (qb_read gt 0.9)
let write1_ok = (q_write1 gt 0.9) * (qb_write1 lt 0.9)

meas tran q_ramp integ i(vramp) from=1109n to=1112n
meas tran v_ramp find v(vdd) at=1112n
let c_bl_ff = -q_ramp / v_ramp * 1e15

echo "i_read_ua = $&i_read_ua"
echo "i_read_1v2_ua = $&i_read_1v2_ua"
echo "i_read_1v0_ua = $&i_read_1v0_ua"
echo "i_read_0v9_ua = $&i_read_0v9_ua"
echo "i_read_0v8_ua = $&i_read_0v8_ua"
echo "i_read_0v7_ua = $&i_read_0v7_ua"
echo "read_flip = $&read_flip"
echo "write0_ok = $&write0_ok"
echo "write1_ok = $&write1_ok"
echo "c_bl_ff = $&c_bl_ff"
.include $ROOT/benches/run_time.inc
.endc
.end
