# ------------------------------------------------------------------
# build_xres_fixed.toml  Resistor entries at two fixed widths
# ------------------------------------------------------------------

[[resistor]]
name       = "rbias_4s"
w          = 1.41
l          = 9.32
units      = 4
connection = "series"
dummies    = 1

[[resistor]]
name       = "r_narrow_2p"
w          = 0.35
l          = 2.0
units      = 2
connection = "parallel"
dummies    = 0
