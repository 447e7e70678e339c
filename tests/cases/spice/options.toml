[library]
options = "gmin=1e-12"

[[spice]]
options = "gmin=1e-15"

[ spice ]  # simulator settings
reltol = 1e-3
options = "gmin=1e-18 method=gear"  # read by the benches

[[corner]]
options = "gmin=1e-9"
