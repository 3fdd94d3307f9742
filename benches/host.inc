* HOST CLOCK, RESET AND START
* 25 MHz reference clock, reset and start through 1 kOhm with 100 ps edges
* start_width runs from the start of the rising edge to the start of the falling one
Vclk clk_src 0 pulse(0 {vdd} 37.5n 100p 100p 19.9n 40n)
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 100n 0 100.1n {vdd})
Rrst rst_src rst_n 1k
Vstart start_src 0 pulse(0 {vdd} {start_delay} 100p 100p {start_width - 100p} {start_period})
Rstart start_src start 1k

* HOST BIAS
* 6 uA while busy, turned on through a 50 ns filter, 50 MOhm source impedance
Rbf busy bias_on 50k
Cbf bias_on 0 1p
Bbias vdd ibias I = 6u * max(0, min(1, v(bias_on)/{vdd}))
Rbias ibias 0 50meg
