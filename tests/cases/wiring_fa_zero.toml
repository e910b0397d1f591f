# ------------------------------------------------------------------
# wiring_fa_zero.toml  Wiring allowance of 0 F on fa
# ------------------------------------------------------------------
# node  capacitance to VSS in F

fa   = 0.0
fb   = 80e-15
o1   = 40e-15
ma   = 30e-15
cm   = 60e-15
tail = 50e-15
OUT  = 50e-15
