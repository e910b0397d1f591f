# Router inputs that must be refused, each with the words its message must hold.
# Pins are placed on a 20 by 14 track case; x and y are in um.

[[pin]]
name  = "x_nan"
x     = nan
y     = 1.26
says  = "x = nan must be a finite number of um"

[[pin]]
name  = "x_text"
x     = "1.26"
y     = 1.26
says  = "x = '1.26' must be a finite number of um"

[[pin]]
name  = "y_infinite"
x     = 1.26
y     = inf
says  = "y = inf must be a finite number of um"

[[pin]]
name  = "y_true"
x     = 1.26
y     = true
says  = "y = True must be a finite number of um"

[[length]]
name  = "unknown_net"
net   = "NB_X"
says  = "no net 'NB_X' in this router"

# a bias net of one pin joins nothing, so it has no line to shield
[[bias]]
name  = "one_pin"
pins  = [["met3", 4, 6]]
says  = "bias net NB has one terminal (pin NB at"
