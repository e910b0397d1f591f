# ------------------------------------------------------------------
# build_nan_width.toml  Device entry whose width is nan
# ------------------------------------------------------------------

[[mos]]
name    = "nfet_nan_w"
device  = "nfet_g5v0d10v5"
w       = nan
l       = 1.0
nf      = 2
