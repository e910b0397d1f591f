# ------------------------------------------------------------------
# wiring_fa_1af.toml  Wiring allowance of 1 aF on fa
# ------------------------------------------------------------------
# node  capacitance to VSS in F

fa   = 1e-18
fb   = 80e-15
o1   = 40e-15
ma   = 30e-15
cm   = 60e-15
tail = 50e-15
OUT  = 50e-15
