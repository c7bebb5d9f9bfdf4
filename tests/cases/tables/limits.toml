# Test case written for tests/test_make_tables.py: corners and rows in the form of the limits file

kind = "models"
kit = "sky130"

[[corner]]
name = "tt_027C_1v80"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_125C_1v71"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_n40C_1v89"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "tuning_high"
figure = "vco.fmax_ghz"
min = 4.92
unit = "GHz"

[[spec]]
name = "loop_bandwidth"
figure = "model.bandwidth_mhz"
min = 4
max = 6
unit = "MHz"

[[spec]]
name = "amplitude_prediction"
figure = "openloop.amplitude_error_pct"
max = 10
unit = "%"
stretch = true

[[spec]]
name = "jitter"
figure = "noise.jitter_ps"
max = 1.5
unit = "ps"
corners = ["tt_027C_1v80"]
reason = "the specification states integrated jitter at the typical corner only"

[[spec]]
name = "ref_spur_mismatch"
figure = "pump.ref_spur_dbc"
max = -42
unit = "dBc"
samples = 3

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 36
unit = "mW"
corners = ["tt_027C_1v80"]
reason = "the specification states power at the typical corner only"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt_027C_1v80"]
reason = "the logic bench runs RTL around the model and has no analog corner"

[[spec]]
name = "flow_routing"
figure = "flow.route_violations"
max = 0
corners = ["tt_027C_1v80"]
reason = "the flow script runs once and times its own slow and fast corners"
