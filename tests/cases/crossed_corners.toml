include = "signoff/nokit.toml"

[[corner]]
name = "ss_cold_high"
process = "ss"
vdd = 5.25
temp = -40
res = "high"
cap = "high"
params = {vbat = 4.2, vccd = 1.95}

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 5.0
temp = 125
params = {vbat = 3.6, vccd = 1.8}
