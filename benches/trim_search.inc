* SCHEDULE
* ro_en and busy are set before the operating point, which then holds the mirror's gate line
* at its settled value with the kick done, so the ring runs from t = 0
* one 200 ns window a step: 60 ns to settle and 10 RO periods, about 120 ns at 84 MHz, the
* slowest trial of a search that ends near 100 MHz
* the including deck sets tw_on (the asserted window) and t_after, with a stop every tw_after
let vhi = @vdd[dc]
let vth = vhi/2
let t0 = 100n
let tw = 200n
let settle = 60n
let target = 100e6
let t_search = t0 + 7*tw + tw_on
let t_end = t_search + t_after
alter vro dc=$&vhi
alter vbusy dc=$&vhi
let k = 0
dowhile k lt 8
  let t_stop = t0 + k*tw
  stop when time = $&t_stop
  let k = k + 1
end
let t_stop = t_search
dowhile t_stop lt t_end
  stop when time = $&t_stop
  let t_stop = t_stop + tw_after
end
let freq = vector(32)*0
let seen = vector(32)*0
let code = 0
let trial = 0
let f_off = 0
let f_on = 0
let k = 0
tran 0.1n $&t_end

* SEARCH
* the logic's rule with an ideal period measurement: a trial bit is cleared when the RO runs above target
dowhile k lt 8
  if k lt 5
    let trial = code + 2^(4-k)
  end
  if k = 5
    let trial = code
    if code lt 31
      if seen[code + 1] = 0
        let trial = code + 1
      end
    end
  end
  if k gt 5
    let trial = code
  end
  if k = 7
    alter vwl dc=$&vhi
  end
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
  let tstart = t0 + k*tw + settle
  let ta = 0
  let tb = 0
  meas tran ta when v(xtop.clk_ro)=$&vth rise=1 td=$&tstart
  meas tran tb when v(xtop.clk_ro)=$&vth rise=11 td=$&tstart

  * a window that ends before its eleventh edge would pass a zero frequency to the search
  if tb le ta
    echo "Error: window $&k at code $&trial ends before its tenth RO period"
    quit 1
  end
  let f = 10/(tb - ta)
  if k lt 6
    let freq[trial] = f
    let seen[trial] = 1
  end
  if k lt 5
    if f le target
      let code = trial
    end
  end
  if k = 5
    let pair = code
    if code lt 31
      if abs(freq[code + 1] - target) lt abs(freq[code] - target)
        let code = code + 1
      end
    end
  end
  if k = 6
    let f_off = f
  end
  if k = 7
    let f_on = f
  end
  let k = k + 1
end
