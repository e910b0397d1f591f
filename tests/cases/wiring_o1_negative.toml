# ------------------------------------------------------------------
# wiring_o1_negative.toml  Wiring allowance of -40 fF on o1
# ------------------------------------------------------------------
# node  capacitance to VSS in F

fa   = 80e-15
fb   = 80e-15
o1   = -40e-15
ma   = 30e-15
cm   = 60e-15
tail = 50e-15
OUT  = 50e-15
