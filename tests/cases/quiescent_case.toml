kind = "analog"
kit = "sky130"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 0.945
temp = -40
res = "low"
cap = "low"
params = {vddh = 1.7325}

[library]
cells = ["hpdrv"]
layout = ""
schematic = "tests/cases/hpdrv_copies_half.spice"

# klu as in signoff/hpdrv.toml, since the solver changes the path that Newton takes
[spice]
options = "klu"

[[bench]]
name = "quiescent"
deck = "benches/quiescent.sp"
