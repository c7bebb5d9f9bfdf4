# Test case written for tests/test_make_tables.py: benches, cells and rows of the project's own
name = "test"
include = "limits.toml"

[[cell]]
name = "vco_core"
layout = "build/gds/vco_core.gds"

[[bench]]
name = "vco"
command = "python3 benches/vco.py"
cell = ["vco_core", "bias"]

[[bench]]
name = "openloop"
command = "python3 benches/openloop.py"
cell = ["vco_core", "bias"]

[[bench]]
name = "model"
command = "python3 benches/loop.py --model"
cell = ["vco_core", "bias", "pfd", "cp", "lpf"]

[[bench]]
name = "loop"
command = "python3 benches/loop.py"
cell = ["vco_core", "bias", "pfd", "cp", "lpf"]

[[bench]]
name = "noise"
command = "python3 benches/noise.py"
cell = ["vco_core", "bias", "pfd", "cp", "lpf"]

[[bench]]
name = "pump"
command = "python3 benches/pump.py"
cell = ["pfd", "cp", "lpf", "vco_core"]

[[bench]]
name = "pfd"
command = "python3 benches/pfd.py"
cell = ["pfd", "cp", "bias"]

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "RTL around the real-number model in Icarus, with no analog corner"

[[spec]]
name = "late_on_lead"
figure = "pfd.late_lead"
min = 1

[[spec]]
name = "bands_running_fast_hot"
figure = "vco.bands_running"
min = 16
at = {temp = 125, vdd = 1.71}
corners = ["ff_n40C_1v89"]
reason = "the fast process at 125 C and 1.71 V is the crossing where bands stopped in run mode"
