kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = 0

[[spec]]
name = "f_low"
figure = "ring.f_low_ghz"
max = 2.5
unit = "GHz"
about = "Lowest frequency of the lowest band (schematic, ring bench)"

[[spec]]
name = "phase_margin"
figure = "model.pm_min_deg"
min = 50
unit = "deg"
about = "Least phase margin after trim, with the loop delay (model)"

[[spec]]
name = "bw_low"
figure = "model.bw_min_mhz"
min = 16
unit = "MHz"
about = "Least closed-loop bandwidth after trim (model)"

[[spec]]
name = "spur_stretch"
figure = "model.spur_dbc"
max = -40
unit = "dBc"
stretch = true
about = "Largest fractional spur, stretch (model)"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 32
unit = "mW"
corners = ["tt"]
reason = "power is stated at the typical corner"
about = "Power in lock (schematic, transistors, closed loop)"

[[spec]]
name = "lock_corners"
figure = "settling.settle_ns"
max = 300
unit = "ns"
corners = ["ss", "ff"]
reason = "the whole loop runs at tt"
about = "Settling run at the slow and fast corners"
