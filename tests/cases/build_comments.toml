# ------------------------------------------------------------------
# build_comments.toml  Cell table of comments alone
# ------------------------------------------------------------------
# [[mos]]
# name    = "nfet_w1_l0p5_nf2"
# device  = "nfet_g5v0d10v5"
