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
