# ------------------------------------------------------------------
# build_number_pattern.toml  Pair entry whose pattern is a number
# ------------------------------------------------------------------

[[pair]]
name    = "pair_w2_l1"
device  = "pfet_g5v0d10v5"
w       = 2.0
l       = 1.0
pattern = 4
