# ------------------------------------------------------------------
# capacitors.toml  The two MiM test instances
# ------------------------------------------------------------------

[[capacitor]]
name    = "cc_4u"
side    = 10.0
pattern = ["DDDD", "DAAD", "DAAD", "DDDD"]

[[capacitor]]
name    = "cap_pair_4u"
side    = 5.0
pattern = ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]
