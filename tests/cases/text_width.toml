# ------------------------------------------------------------------
# text_width.toml  Device entry whose width is text
# ------------------------------------------------------------------

[[mos]]
name    = "nfet_text_w"
device  = "nfet_g5v0d10v5"
w       = "2"
l       = 1.0
nf      = 2
