# ------------------------------------------------------------------
# build_width_in_nm.toml  Finger width typed in nm instead of um
# ------------------------------------------------------------------

[[mos]]
name    = "nfet_w2_l1_nf2"
device  = "nfet_g5v0d10v5"
w       = 2000
l       = 1.0
nf      = 2
