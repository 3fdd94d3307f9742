rrm_wldrv wordline edge into the column
.include $ROOT/spice/rrm_column.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcell vcell 0 1.8

* ENABLE SOURCES
* The restore block's precharge driver and first inverter drive pd_n and snsb; their inputs
* have 100 ps edges. pd_n rises at 2 ns to start the wordline, snsb falls 1 ns later at the
* trip, the precharge runs 4 ns and snsb is back before it ends.
vpd pd_in 0 pulse({vdd} 0 2n 100p 100p 1.1n 10n)
xpd_p pd_n pd_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xpd_n pd_n pd_in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
cpd pd_n vss 4f
vsb sb_in 0 pulse(0 {vdd} 3n 100p 100p 2n 10n)
xsb_p snsb sb_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsb_n snsb sb_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cload_sb snsb vss 3f
vwl_en wl_en 0 {vdd}

* DRIVER
* Row 0 selected, host access off.
vsel0 sel0 0 {vdd}
vsel_off sel_off 0 0
vwhost whost 0 0
xdrv sel0 sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off wl_en pd_n snsb whost wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss rrm_wldrv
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
* Bitlines sit at vdd as between precharges.
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vcell vss rrm_column
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)=1.8 v(xcol.xcell1.q)=1.8 v(xcol.xcell1.qb)=0.0 v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)=1.8 v(xcol.xcell3.q)=1.8 v(xcol.xcell3.qb)=0.0
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)=1.8 v(xcol.xcell5.q)=1.8 v(xcol.xcell5.qb)=0.0 v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)=1.8 v(xcol.xcell7.q)=1.8 v(xcol.xcell7.qb)=0.0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)=1.8 v(xcol.xcell9.q)=1.8 v(xcol.xcell9.qb)=0.0 v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)=1.8 v(xcol.xcell11.q)=1.8 v(xcol.xcell11.qb)=0.0
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)=1.8 v(xcol.xcell13.q)=1.8 v(xcol.xcell13.qb)=0.0 v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)=1.8 v(xcol.xcell15.q)=1.8 v(xcol.xcell15.qb)=0.0

.control
save v(wl0) v(wl1) v(wl8) v(wl15) v(pd_n) v(snsb) v(vdd)
tran 5p 40n

meas tran vdd_now find v(vdd) at=1n
let v10 = 0.1 * vdd_now
let v50 = 0.5 * vdd_now
let v90 = 0.9 * vdd_now
meas tran t10 when v(wl0)=$&v10 rise=3
meas tran t90 when v(wl0)=$&v90 rise=3
meas tran f90 when v(wl0)=$&v90 fall=3
meas tran f10 when v(wl0)=$&v10 fall=3
meas tran tg when v(pd_n)=$&v50 rise=3
meas tran tw when v(wl0)=$&v50 rise=3
let wl_rise_ps = (t90 - t10) * 1e12
let wl_fall_ps = (f10 - f90) * 1e12
let wl_delay_ps = (tw - tg) * 1e12

meas tran unsel1 max v(wl1) from=1n to=40n
meas tran unsel8 max v(wl8) from=1n to=40n
meas tran unsel15 max v(wl15) from=1n to=40n
let wl_unsel_mv = 1e3 * max(max(unsel1, unsel8), unsel15)

echo "wl_rise_ps = $&wl_rise_ps"
echo "wl_fall_ps = $&wl_fall_ps"
echo "wl_delay_ps = $&wl_delay_ps"
echo "wl_unsel_mv = $&wl_unsel_mv"
.include $ROOT/benches/run_time.inc
.endc
.end
