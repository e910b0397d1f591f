# ------------------------------------------------------------------
# build_single_table.toml  Device under [mos] instead of [[mos]]
# ------------------------------------------------------------------

[mos]
name    = "nfet_w1_l0p5_nf2"
device  = "nfet_g5v0d10v5"
w       = 1.0
l       = 0.5
nf      = 2
