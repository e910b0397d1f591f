# ------------------------------------------------------------------
# build_name_path.toml  Cell name that leads out of the output folder
# ------------------------------------------------------------------

[[mos]]
name    = "../nfet_w1_l0p5_nf2"
device  = "nfet_g5v0d10v5"
w       = 1.0
l       = 0.5
nf      = 2
