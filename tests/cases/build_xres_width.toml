# ------------------------------------------------------------------
# build_xres_width.toml  Resistor entry off the fixed widths
# ------------------------------------------------------------------

[[resistor]]
name       = "rbias_w1"
w          = 1.0
l          = 6.505
units      = 4
connection = "series"
dummies    = 1
