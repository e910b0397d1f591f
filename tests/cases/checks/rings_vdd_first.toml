# ------------------------------------------------------------------
# rings_vdd_first.toml  Two rings around one pair, VDD listed first
# ------------------------------------------------------------------

[[group]]
name    = "input_pair"
members = [
    {name = "A", gate = "INP", drain = "DA", fingers = 8},
    {name = "B", gate = "INN", drain = "DB", fingers = 8},
]

[[ring]]
group  = "input_pair"
supply = "VDD"

[[ring]]
group  = "input_pair"
supply = "VSS"
