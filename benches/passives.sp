* passives  value of the resistor arrays at low bias
* ------------------------------------------------------------------
* Each array gets 50 mV across, so that the body's voltage
* coefficient stays out of the reading, and its value is the voltage
* over the current.
* ------------------------------------------------------------------
Vdd vdd 0 {vdd}
Vss vss 0 0

Xbias pb vss vss rbias_4s
Vbias pb 0 0.05

Xcomp pc vss vss rc_2p
Vcomp pc 0 0.05

.control
op
let rbias_kohm = 0.05 / -i(vbias) / 1e3
let rc_kohm = 0.05 / -i(vcomp) / 1e3
print rbias_kohm rc_kohm
.endc
.end
