# ------------------------------------------------------------------
# corners_temp_m100.toml  Slow corner at -100 C
# ------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt_27_3v3"
process = "tt"
vdd     = 3.3
temp    = 27
params  = {cl = "2p", vcm = 1.0}

[[corner]]
name    = "ss_m40_3v0"
process = "ss"
vdd     = 3.0
temp    = -100
res     = "high"
cap     = "high"
params  = {cl = "2p", vcm = 1.0}

[[corner]]
name    = "ff_125_3v6"
process = "ff"
vdd     = 3.6
temp    = 125
res     = "low"
cap     = "low"
params  = {cl = "2p", vcm = 1.0}

[[spec]]
name   = "iq"
figure = "dc.iq_ua"
max    = 500
unit   = "uA"
about  = "Quiescent supply current"

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 70
unit   = "dB"
about  = "DC loop gain, unity-gain follower"
