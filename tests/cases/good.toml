# ------------------------------------------------------------------
# good.toml  Small valid table of one device and one pair
# ------------------------------------------------------------------

[[mos]]
name    = "nfet_w1_l0p5_nf2"
device  = "nfet_g5v0d10v5"
w       = 1.0
l       = 0.5
nf      = 2
dummies = 1
gate    = "both"

[[mos]]
name    = "pfet_w0p42_l0p5_nf3"
device  = "pfet_g5v0d10v5"
w       = 0.42
l       = 0.5
nf      = 3

[[pair]]
name    = "pair_w1_l0p5_u2"
device  = "pfet_g5v0d10v5"
w       = 1.0
l       = 0.5
pattern = ["AB", "BA"]
