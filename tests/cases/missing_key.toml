# ------------------------------------------------------------------
# missing_key.toml  Device entry without its gate length
# ------------------------------------------------------------------

[[mos]]
name    = "nfet_w1_nf2"
device  = "nfet_g5v0d10v5"
w       = 1.0
nf      = 2
