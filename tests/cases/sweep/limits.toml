kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vdd33 = 3.3}

[[spec]]
name = "eye_opening"
figure = "eye.eye_v"
min = 1.0
unit = "V"
about = "differential eye opening"

[[spec]]
name = "stress_data"
figure = "eye.stress_v"
max = 1.98
unit = "V"
about = "peak device voltage while switching data"

[[spec]]
name = "stress_data_mismatch"
figure = "eye.stress_v"
max = 1.98
unit = "V"
samples = 2

[[spec]]
name = "pd_current"
figure = "pdown.idd_ua"
max = 10
unit = "uA"
about = "power-down current"
at = {vdd = 1.89}

[[spec]]
name = "seq_bench"
figure = "seq_bench.failures"
max = 0
unit = "checks"

[library]
cells = ["ldd_core", "ldd_bias"]
