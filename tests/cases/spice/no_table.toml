kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["flsl_inv_1"]

[models]
options = "gmin=1e-18 method=gear"
