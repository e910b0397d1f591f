# ------------------------------------------------------------------
# ring_unknown_group.toml  A ring around a group the file lacks
# ------------------------------------------------------------------

[[group]]
name    = "input_pair"
members = [
    {name = "A", gate = "INP", drain = "DA", fingers = 8},
    {name = "B", gate = "INN", drain = "DB", fingers = 8},
]

[[ring]]
group  = "no_such_group"
supply = "VDD"
gates  = ["INP", "INN"]
