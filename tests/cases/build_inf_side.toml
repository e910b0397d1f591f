# ------------------------------------------------------------------
# build_inf_side.toml  Capacitor entry whose side is -inf
# ------------------------------------------------------------------

[[capacitor]]
name    = "cc_inf"
side    = -inf
pattern = ["DDDD", "DAAD", "DAAD", "DDDD"]
