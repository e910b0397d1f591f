# ------------------------------------------------------------------
# ring_group_without_gates.toml  A ring around a group with no gate
# ------------------------------------------------------------------
# The gate nets exist, but no gate of them touches the drains named.

[[group]]
name    = "input_pair"
members = [
    {name = "A", gate = "INP", drain = "DX", fingers = 8},
    {name = "B", gate = "INN", drain = "DY", fingers = 8},
]

[[ring]]
group  = "input_pair"
supply = "VDD"
gates  = ["INP", "INN"]
