# ------------------------------------------------------------------
# build_short.toml  First device of good.toml alone
# ------------------------------------------------------------------

[[mos]]
name    = "nfet_w1_l0p5_nf2"
device  = "nfet_g5v0d10v5"
w       = 1.0
l       = 0.5
nf      = 2
dummies = 1
gate    = "both"
