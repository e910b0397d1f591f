# ------------------------------------------------------------------
# build_routed_unknown_key.toml  Routed cell with a key it lacks
# ------------------------------------------------------------------

[[routed]]
name   = "routed_bias"
length = 100.0
pitch  = 0.42
