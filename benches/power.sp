Read ring power, asserted at the calibrated code and powered down
* Run by benches/power.py, which feeds each block of rrm_top through its own supply probe
* and writes the split measures under the SPLIT marks.
.include $ROOT/spice/rrm_column.spice
.include $ROOT/spice/rrm_top.spice

.include $ROOT/benches/monitor_fixture.inc

* the free-running ring needs the tighter tolerance: a copy of the power deck at the default
* chose a code about 7% fast with the latched restore (note "Integration tolerance of the free-running ring")
.option method=gear reltol=1e-4 klu

.control
* the search's 60 ns settle and 200 ns of power in the asserted window, then 1 us powered down
let tw_on = 260n
let t_after = 1u
let tw_after = 1u
.include $ROOT/benches/trim_search.inc

* ACTIVE POWER
* mean supply power over the asserted window
let tend = t_search
let psup = -(v(vdd)*i(vdd) + v(vddh)*i(vddh) + v(vcell)*i(vcell))
meas tran p_active avg psup from=$&tstart to=$&tend

* ACTIVE SPLIT

* POWER-DOWN
* ro_en, wl_en and the host bias off, then 800 ns to settle
alter vro dc=0
alter vwl dc=0
alter vbusy dc=0
resume
let isup = -(i(vdd) + i(vddh) + i(vcell))
let t_down = t_end - 200n
meas tran i_down avg isup from=$&t_down to=$&t_end

* POWER-DOWN SPLIT

* RESULTS
let active_uw = p_active*1e6
let f_on_mhz = f_on/1e6
let powerdown_na = i_down*1e9
echo "code = $&code"
echo "active_uw = $&active_uw"
echo "f_on_mhz = $&f_on_mhz"
echo "powerdown_na = $&powerdown_na"
* RUN TIME
let run_stop = time[length(time) - 1]
echo "run time simulated $&run_stop s"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
