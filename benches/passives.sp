* passives  value of the resistor and capacitor arrays
* ------------------------------------------------------------------
* Each resistor array gets 50 mV across, so that the body's voltage
* coefficient stays out of the reading, and its value is the voltage
* over the current.  A capacitor's top plate is driven at 1 MHz with
* every other net at ground, and its value is the current into its
* bottom plate over 2 pi f.
* ------------------------------------------------------------------
Vdd vdd 0 {vdd}
Vss vss 0 0

Xbias pb vss vss rbias_4s
Vbias pb 0 0.05

Xcomp pc vss vss rc_2p
Vcomp pc 0 0.05

Xcc cct ccb vss cc_4u
Vcct cct 0 dc 0 ac 1
Vccb ccb 0 0

Xpa pat pab pbt pbb vss cap_pair_4u
Vpat pat 0 dc 0 ac 1
Vpab pab 0 0
Vpbt pbt 0 0
Vpbb pbb 0 0

Xpb qat qab qbt qbb vss cap_pair_4u
Vqat qat 0 0
Vqab qab 0 0
Vqbt qbt 0 dc 0 ac 1
Vqbb qbb 0 0

.control
op
let rbias_kohm = 0.05 / -i(vbias) / 1e3
let rc_kohm = 0.05 / -i(vcomp) / 1e3
print rbias_kohm rc_kohm
ac lin 1 1meg 1meg
let cc_pf = mag(i(vccb)) / (2 * pi * 1e6) * 1e12
let pair_a_ff = mag(i(vpab)) / (2 * pi * 1e6) * 1e15
let pair_b_ff = mag(i(vqbb)) / (2 * pi * 1e6) * 1e15
let pair_cap_imbalance_pct = abs(pair_a_ff - pair_b_ff) / (pair_a_ff + pair_b_ff) * 200
print cc_pf pair_a_ff pair_b_ff pair_cap_imbalance_pct
.endc
.end
