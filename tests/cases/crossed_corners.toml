# Corners for crossed_top.toml
[[corner]]
name = "ss_cold_hv"
process = "ss"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fs_tt"
process = "fs"
vdd = 1.8
temp = 27
