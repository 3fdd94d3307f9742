kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vddh = 3.3}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"
params = {vddh = 2.97}

[[spec]]
name = "sensitivity"
figure = "trim.sensitivity"
min = 0.15
about = "Read sensitivity after calibration (extracted core)"

[[spec]]
name = "active_power"
figure = "power.active_uw"
max = 150
unit = "uW"
corners = ["tt"]
reason = "power is specified at the typical corner"
about = "Active power of the analog blocks (transistors)"

[[spec]]
name = "sensitivity_low_vcell"
figure = "model.sensitivity_0v9"
min = 0.15
corners = ["ss_cold"]
stretch = true
reason = "stretch goal"
about = "Read sensitivity at VCELL 0.9 V (model)"
