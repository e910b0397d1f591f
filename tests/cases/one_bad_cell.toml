# ------------------------------------------------------------------
# one_bad_cell.toml  Good device followed by a too-narrow one
# ------------------------------------------------------------------

[[mos]]
name    = "nfet_w1_l0p5_nf2"
device  = "nfet_g5v0d10v5"
w       = 1.0
l       = 0.5
nf      = 2

[[mos]]
name    = "nfet_w0p3_l0p5_nf2"
device  = "nfet_g5v0d10v5"
w       = 0.3
l       = 0.5
nf      = 2
