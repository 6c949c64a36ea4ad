# Test input of tools/crossings.tcl: two corners, the second with no res corner (typical).
include = ["signoff/otptrim.limits.toml", "signoff/otptrim.toml"]

[[corner]]
name = "a_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
params = {vpp = 3.3}

[[corner]]
name = "b_hot"   # a comment
process = "ff"
vdd = 1.98
temp = 125
params = {vpp = 3.3}
