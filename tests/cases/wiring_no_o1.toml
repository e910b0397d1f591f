# ------------------------------------------------------------------
# wiring_no_o1.toml  Wiring allowance without o1
# ------------------------------------------------------------------
# node  capacitance to VSS in F

fa   = 80e-15
fb   = 80e-15
ma   = 30e-15
cm   = 60e-15
tail = 50e-15
OUT  = 50e-15
