* SUPPLIES
* nominal cell supply; a row's own vcell, which signoff sets after the deck, takes precedence
.param vcell=1.8
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}
Vcell vcell 0 {vcell}

* LOGIC SIDE
* ro_en, busy and the code are stepped by the control block
* each logic output drives through 1 kOhm, the output impedance of a small standard cell
* row 0 is selected, and a bench can move the selection with alter
Vro ro_src 0 0
Rro ro_src ro_en 1k
Vwl wl_src 0 0
Rwl wl_src wl_en 1k
Vc0 c0_src 0 0
Vc1 c1_src 0 0
Vc2 c2_src 0 0
Vc3 c3_src 0 0
Vc4 c4_src 0 0
Rc0 c0_src code0 1k
Rc1 c1_src code1 1k
Rc2 c2_src code2 1k
Rc3 c3_src code3 1k
Rc4 c4_src code4 1k
Vsel0 sel0_src 0 {vdd}
Rsel0 sel0_src sel0 1k
Vsel1 sel1_src 0 0
Vsel2 sel2_src 0 0
Vsel3 sel3_src 0 0
Vsel4 sel4_src 0 0
Vsel5 sel5_src 0 0
Vsel6 sel6_src 0 0
Vsel7 sel7_src 0 0
Vsel8 sel8_src 0 0
Vsel9 sel9_src 0 0
Vsel10 sel10_src 0 0
Vsel11 sel11_src 0 0
Vsel12 sel12_src 0 0
Vsel13 sel13_src 0 0
Vsel14 sel14_src 0 0
Vsel15 sel15_src 0 0
Rsel1 sel1_src sel1 1k
Rsel2 sel2_src sel2 1k
Rsel3 sel3_src sel3 1k
Rsel4 sel4_src sel4 1k
Rsel5 sel5_src sel5 1k
Rsel6 sel6_src sel6 1k
Rsel7 sel7_src sel7 1k
Rsel8 sel8_src sel8 1k
Rsel9 sel9_src sel9 1k
Rsel10 sel10_src sel10 1k
Rsel11 sel11_src sel11 1k
Rsel12 sel12_src sel12 1k
Rsel13 sel13_src sel13 1k
Rsel14 sel14_src sel14 1k
Rsel15 sel15_src sel15 1k
Vwh whost_src 0 0
Rwh whost_src whost 1k

* HOST
* no logic here, so the clock, reset and start drive only their resistors
Vbusy busy 0 0
.param start_delay=200n start_width=200n start_period=20u
.include host.inc

* HOST BITLINES
* the host leaves bl and blb to the monitor; its bl driver is connected only to take the read current
Vblh blh 0 {vdd}
Rblh blh bl 1g
Rblb blb 0 1g

xtop ro_en wl_en code0 code1 code2 code3 code4 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 whost ibias div_clk bl blb vcell vdd vddh 0 rrm_top

* DIVIDER LOAD
* the routed logic's div_clk pin, driven without a tree: 8.7 fF in the flow's report
Cdiv div_clk 0 9f

.ic v(xtop.xcolumn.xcell0.q)=0 v(xtop.xcolumn.xcell0.qb)={vcell} v(xtop.xcolumn.xcell1.q)={vcell} v(xtop.xcolumn.xcell1.qb)=0 v(xtop.xcolumn.xcell2.q)={vcell} v(xtop.xcolumn.xcell2.qb)=0 v(xtop.xcolumn.xcell3.q)={vcell} v(xtop.xcolumn.xcell3.qb)=0 v(xtop.xcolumn.xcell4.q)={vcell} v(xtop.xcolumn.xcell4.qb)=0 v(xtop.xcolumn.xcell5.q)={vcell} v(xtop.xcolumn.xcell5.qb)=0 v(xtop.xcolumn.xcell6.q)={vcell} v(xtop.xcolumn.xcell6.qb)=0 v(xtop.xcolumn.xcell7.q)={vcell} v(xtop.xcolumn.xcell7.qb)=0 v(xtop.xcolumn.xcell8.q)={vcell} v(xtop.xcolumn.xcell8.qb)=0 v(xtop.xcolumn.xcell9.q)={vcell} v(xtop.xcolumn.xcell9.qb)=0 v(xtop.xcolumn.xcell10.q)={vcell} v(xtop.xcolumn.xcell10.qb)=0 v(xtop.xcolumn.xcell11.q)={vcell} v(xtop.xcolumn.xcell11.qb)=0 v(xtop.xcolumn.xcell12.q)={vcell} v(xtop.xcolumn.xcell12.qb)=0 v(xtop.xcolumn.xcell13.q)={vcell} v(xtop.xcolumn.xcell13.qb)=0 v(xtop.xcolumn.xcell14.q)={vcell} v(xtop.xcolumn.xcell14.qb)=0 v(xtop.xcolumn.xcell15.q)={vcell} v(xtop.xcolumn.xcell15.qb)=0
