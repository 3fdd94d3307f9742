read ring readout with the logic at the default window
.include $ROOT/spice/rrm_column.spice
.include $ROOT/spice/rrm_top.spice
.include $ROOT/spice/rrm_ctrl_cosim.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}
.param vcell=1.8
Vcell vcell 0 {vcell}

* HOST
* one start at 200 ns
.param start_delay=200n start_width=200n start_period=20u
.include $ROOT/benches/host.inc

* HOST PINS
Vwh whost_src 0 0
Rwh whost_src whost 1k
* static pins: recal 1, row 0, window 2, target 128
Vrecal recal 0 {vdd}
Vhi pin_hi 0 {vdd}

* HOST BITLINES
Rbl bl 0 1g
Rblb blb 0 1g

* LOGIC
xlogic clk rst_n start recal 0 0 0 0 0 pin_hi 0 0 0 0 0 0 0 pin_hi 0 0 div_clk
+ busy done code0 code1 code2 code3 code4 count_off0 count_off1 count_off2 count_off3 count_off4 count_off5 count_off6 count_off7 count_off8 count_off9 count_off10 count_off11 count_on0 count_on1 count_on2 count_on3 count_on4 count_on5 count_on6 count_on7 count_on8 count_on9 count_on10 count_on11 status0 status1 ro_en wl_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 rrm_ctrl_cosim

* MONITOR
xtop ro_en wl_en code0 code1 code2 code3 code4 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 whost ibias div_clk bl blb vcell vdd vddh 0 rrm_top

.ic v(xtop.xcolumn.xcell0.q)=0 v(xtop.xcolumn.xcell0.qb)={vcell} v(xtop.xcolumn.xcell1.q)={vcell} v(xtop.xcolumn.xcell1.qb)=0 v(xtop.xcolumn.xcell2.q)={vcell} v(xtop.xcolumn.xcell2.qb)=0 v(xtop.xcolumn.xcell3.q)={vcell} v(xtop.xcolumn.xcell3.qb)=0 v(xtop.xcolumn.xcell4.q)={vcell} v(xtop.xcolumn.xcell4.qb)=0 v(xtop.xcolumn.xcell5.q)={vcell} v(xtop.xcolumn.xcell5.qb)=0 v(xtop.xcolumn.xcell6.q)={vcell} v(xtop.xcolumn.xcell6.qb)=0 v(xtop.xcolumn.xcell7.q)={vcell} v(xtop.xcolumn.xcell7.qb)=0 v(xtop.xcolumn.xcell8.q)={vcell} v(xtop.xcolumn.xcell8.qb)=0 v(xtop.xcolumn.xcell9.q)={vcell} v(xtop.xcolumn.xcell9.qb)=0 v(xtop.xcolumn.xcell10.q)={vcell} v(xtop.xcolumn.xcell10.qb)=0 v(xtop.xcolumn.xcell11.q)={vcell} v(xtop.xcolumn.xcell11.qb)=0 v(xtop.xcolumn.xcell12.q)={vcell} v(xtop.xcolumn.xcell12.qb)=0 v(xtop.xcolumn.xcell13.q)={vcell} v(xtop.xcolumn.xcell13.qb)=0 v(xtop.xcolumn.xcell14.q)={vcell} v(xtop.xcolumn.xcell14.qb)=0 v(xtop.xcolumn.xcell15.q)={vcell} v(xtop.xcolumn.xcell15.qb)=0
* KLU solves this netlist faster than the default sparse solver. The logic's A devices make
* ngspice cut trtol from 7 to 1, and xtrtol puts it back, so the deck fits its CPU budget
* (note "CPU time of the benches"). The trapezoidal rule at a 0.15 ns step puts the ring closer
* to a reltol 1e-4 run than gear at 0.1 ns did, for two thirds of the CPU.
.option method=trap klu

.control
set xtrtol=7
save clk start done busy ro_en vdd div_clk xtop.clk_ro code0 code1 code2 code3 code4 count_off0 count_off1 count_off2 count_off3 count_off4 count_off5 count_off6 count_off7 count_off8 count_off9 count_off10 count_off11 count_on0 count_on1 count_on2 count_on3 count_on4 count_on5 count_on6 count_on7 count_on8 count_on9 count_on10 count_on11 status0 status1
tran 0.15n 11.8u

* DONE TIME
let half = v(vdd)[0]/2
meas tran t_start when v(start)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let done_us = (t_done - t_start)*1e6
echo "done_us = $&done_us"

* RESULT WORDS
let last = length(time) - 1
let code = 0
let count_off = 0
let count_on = 0
let status = 0
let weight = 1
foreach index 0 1 2 3 4 5 6 7 8 9 10 11
  if $index lt 5
    let code = code + weight * (v(code$index)[last] gt half)
  end
  if $index lt 2
    let status = status + weight * (v(status$index)[last] gt half)
  end
  let count_off = count_off + weight * (v(count_off$index)[last] gt half)
  let count_on = count_on + weight * (v(count_on$index)[last] gt half)
  let weight = weight * 2
end
* a 32-cycle window holds half the 64-cycle target
let count_error_pct = 100*abs(2*count_off - 128)/128
let sensitivity = 0
if count_on gt 0
  let sensitivity = (count_on - count_off)/count_on
end
echo "code = $&code"
echo "count_off = $&count_off"
echo "count_on = $&count_on"
echo "status = $&status"
echo "count_error_pct = $&count_error_pct"
echo "sensitivity = $&sensitivity"
.include $ROOT/benches/run_time.inc
.endc
.end
