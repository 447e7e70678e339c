[spice]
options = gmin=1e-18 method=gear
