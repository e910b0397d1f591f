# ------------------------------------------------------------------
# build_routed_no_length.toml  Routed cell without its length
# ------------------------------------------------------------------

[[routed]]
name = "routed_bias"
