include = "tests/cases/sweep/limits.toml"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.71
temp = 85
res = "low"
cap = "low"
params = {vdd33 = 3.465}

[[corner]]
name = "cold"
process = "ss"
vdd = 1.89
temp = -40
res = "high"
cap = "high"
params = {vdd33 = 3.135}
