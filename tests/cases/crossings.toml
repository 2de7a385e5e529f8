# Sinpa crossings of the specification's ranges, run outside CI by make crossings
include = "signoff/sinpa.toml"

[[corner]]
name = "ss_cold_high_supply"
process = "ss"
vdd = 1.98
temp = -20

[[corner]]
name = "ff_hot_low_supply"
process = "ff"
vdd = 1.62
temp = 85

[[corner]]
name = "ss_low_passives"
process = "ss"
vdd = 1.8
temp = 27
res = "low"
cap = "low"

[[corner]]
name = "ff_high_passives"
process = "ff"
vdd = 1.8
temp = 27
res = "high"
cap = "high"
