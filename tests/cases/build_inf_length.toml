# ------------------------------------------------------------------
# build_inf_length.toml  Pair entry whose length is inf
# ------------------------------------------------------------------

[[pair]]
name    = "pair_inf_l"
device  = "pfet_g5v0d10v5"
w       = 2.0
l       = inf
pattern = ["ABBA", "BAAB"]
