# ------------------------------------------------------------------
# repeated_name.toml  Device and pair under one name
# ------------------------------------------------------------------

[[mos]]
name    = "cell_a"
device  = "pfet_g5v0d10v5"
w       = 1.0
l       = 0.5
nf      = 2

[[pair]]
name    = "cell_a"
device  = "pfet_g5v0d10v5"
w       = 1.0
l       = 0.5
pattern = ["AB", "BA"]
