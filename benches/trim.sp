Read ring trim search at one corner
.include $ROOT/spice/rrm_column.spice
.include $ROOT/spice/rrm_top.spice

.include $ROOT/benches/monitor_fixture.inc

* the free-running ring needs the tighter tolerance: a copy of the power deck at the default
* chose a code about 7% fast with the latched restore (note "Integration tolerance of the free-running ring")
.option method=gear reltol=1e-4 klu
.save v(xtop.clk_ro)

.control
* the asserted window holds 10 periods of at least 100 MHz after its settle
let tw_on = 180n
let t_after = 0
let tw_after = 1
.include $ROOT/benches/trim_search.inc

* RESULTS
let leg_units = 12 + code
let code_step_pct = 0
if pair lt 31
  if freq[pair] gt 0
    let code_step_pct = 100*(freq[pair + 1]/freq[pair] - 1)
  end
end
let f_off_mhz = f_off/1e6
let f_on_mhz = f_on/1e6
let sensitivity = 0
if f_on gt 0
  let sensitivity = (f_on - f_off)/f_on
end
echo "code = $&code"
echo "leg_units = $&leg_units"
echo "code_step_pct = $&code_step_pct"
echo "f_off_mhz = $&f_off_mhz"
echo "f_on_mhz = $&f_on_mhz"
echo "sensitivity = $&sensitivity"
.include $ROOT/benches/run_time.inc
.endc
.end
