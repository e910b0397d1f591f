# ------------------------------------------------------------------
# wiring_cm_text.toml  Wiring allowance with cm as text
# ------------------------------------------------------------------
# node  capacitance to VSS in F

fa   = 80e-15
fb   = 80e-15
o1   = 40e-15
ma   = 30e-15
cm   = "60f"
tail = 50e-15
OUT  = 50e-15
