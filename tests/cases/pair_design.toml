# ------------------------------------------------------------------
# pair_design.toml  Matched members and ring of the input pair
# ------------------------------------------------------------------

[[group]]
name    = "input_pair"
members = [
    {name = "A", gate = "INP", drain = "DA"},
    {name = "B", gate = "INN", drain = "DB"},
]

[[ring]]
group  = "input_pair"
supply = "VDD"
gates  = ["INP", "INN"]
