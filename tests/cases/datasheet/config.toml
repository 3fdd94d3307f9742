include = "tests/cases/datasheet/limits.toml"

[[cell]]
name = "rrm_sense"
layout = "build/layout/rrm_sense.gds"

[[spec]]
name = "sense_trip"
figure = "sense_dc.trip_droop_v"
min = 0.2
max = 0.8
unit = "V"
about = "DC trip of the sensing inverter below VDD (schematic)"

[[spec]]
name = "logic_active_power"
figure = "flow.logic_active_uw"
max = 60
unit = "uW"
about = "Logic power over the asserted window of a default run (routed logic, simulated activity)"

[[spec]]
name = "logic_idle_clock_power"
figure = "flow.logic_idle_clk_uw"
max = 6
unit = "uW"
about = "Logic power while idle with clk running (routed logic, simulated activity)"

[[spec]]
name = "logic_idle_stopped_power"
figure = "flow.logic_idle_stopped_nw"
max = 50
unit = "nW"
about = "Logic power while idle with clk stopped (routed logic, simulated activity)"
