kind = "cells"

[spice]
method = "gear"

[[corner]]
name = "tt"
options = "gmin=1e-18 method=gear"
