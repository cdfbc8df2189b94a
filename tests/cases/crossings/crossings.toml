include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 1.98
temp = 125
res = "low"
cap = "low"
