# ------------------------------------------------------------------
# build_number_diode.toml  Mirror entry whose diode is a number
# ------------------------------------------------------------------

[[array]]
name    = "mirror_n"
device  = "nfet_g5v0d10v5"
w       = 2.0
l       = 2.0
pattern = "ABBA"
diode   = 1
