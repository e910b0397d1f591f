# ------------------------------------------------------------------
# garbled.toml  Table that is not valid TOML
# ------------------------------------------------------------------

[[mos]
name    = "nfet_w1_l0p5_nf2"
device  = "nfet_g5v0d10v5"
w       = 1.0 um
