# ------------------------------------------------------------------
# wiring_vss.toml  Wiring allowance with VSS added
# ------------------------------------------------------------------
# node  capacitance to VSS in F

fa   = 80e-15
fb   = 80e-15
o1   = 40e-15
ma   = 30e-15
cm   = 60e-15
tail = 50e-15
OUT  = 50e-15
VSS  = 10e-15
