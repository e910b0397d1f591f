# ------------------------------------------------------------------
# wiring_fa_minus_1nf.toml  Wiring allowance of -1 nF on fa
# ------------------------------------------------------------------
# node  capacitance to VSS in F

fa   = -1e-9
fb   = 80e-15
o1   = 40e-15
ma   = 30e-15
cm   = 60e-15
tail = 50e-15
OUT  = 50e-15
