# ------------------------------------------------------------------
# build_routed_text_length.toml  Routed cell whose length is text
# ------------------------------------------------------------------

[[routed]]
name   = "routed_bias"
length = "100"
