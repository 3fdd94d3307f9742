* MODEL TABLES OF THE RING
* the trim search first (the transistors' own calibrated code and sensitivity, and six
* deasserted points), then deasserted windows at both ends and at code 8, and asserted
* windows around the tt code
.option method=gear reltol=1e-4 klu
.save v(xtop.clk_ro) v(ibias)

.control
set num_threads=1
let tw_on = 180n
let tw_table = 200n
let t_after = 6*tw_table
let tw_after = tw_table
.include $ROOT/benches/trim_search.inc
echo "trim_code = $&code"
echo "trim_f_off = $&f_off"
echo "trim_f_on = $&f_on"
let trial_index = 0
dowhile trial_index lt 32
  if seen[trial_index] = 1
    let trial_f = freq[trial_index]
    echo "table off $&trial_index $&trial_f"
  end
  let trial_index = trial_index + 1
end

* REFERENCE UNIT
* the host source less its 50 MOhm, over the ten reference units
let t_ibias = t0 + 7*tw + settle
meas tran v_ibias avg v(ibias) from=$&t_ibias to=$&t_search
let i_unit = (6u - v_ibias/50meg)/10
echo "i_unit = $&i_unit"

* TABLE WINDOWS
* the search's settle after the code step, then five periods. Code 0 at ss_cold (about 19 ns a
* period) ends its measure near 145 ns. Codes 1, 2, 4 and 16 were dropped, and the model's
* figures compared without them (note "CPU time of the benches").
let table_codes = vector(6)
let table_codes[0] = 0
let table_codes[1] = 8
let table_codes[2] = 31
let table_codes[3] = 10
let table_codes[4] = 14
let table_codes[5] = 18
let n = 0
dowhile n lt 6
  let trial = table_codes[n]
  let wl = 0
  if n gt 2
    let wl = vhi
  end
  alter vwl dc=$&wl
  let b0 = (trial % 2)*vhi
  let b1 = (floor(trial/2) % 2)*vhi
  let b2 = (floor(trial/4) % 2)*vhi
  let b3 = (floor(trial/8) % 2)*vhi
  let b4 = (floor(trial/16) % 2)*vhi
  alter vc0 dc=$&b0
  alter vc1 dc=$&b1
  alter vc2 dc=$&b2
  alter vc3 dc=$&b3
  alter vc4 dc=$&b4
  resume
  let tstart = t_search + n*tw_table + settle
  let ta = 0
  let tb = 0
  meas tran ta when v(xtop.clk_ro)=$&vth rise=1 td=$&tstart
  meas tran tb when v(xtop.clk_ro)=$&vth rise=6 td=$&tstart
  if tb le ta
    echo "Error: table window $&n at code $&trial ends before its fifth RO period"
    quit 1
  end
  let f = 5/(tb - ta)
  if n gt 2
    echo "table on $&trial $&f"
  else
    echo "table off $&trial $&f"
  end
  let n = n + 1
end
* RUN TIME
let run_stop = time[length(time) - 1]
echo "run time simulated $&run_stop s"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
