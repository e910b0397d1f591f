* tran  follower stepped up by 0.5 V and back down
* ------------------------------------------------------------------
* INP rests 0.25 V below vcm, rises by 0.5 V in 1 ns at 0.1 us and
* falls back in 1 ns at 1.1 us, so each edge has 1 us to settle.  The
* run starts from the DC operating point.
* ------------------------------------------------------------------
.param step=0.5 edge=1n rise=0.1u fall=1.1u

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin INP 0 pwl(0 {vcm - step/2} {rise} {vcm - step/2} {rise + edge} {vcm + step/2}
+ {fall} {vcm + step/2} {fall + edge} {vcm - step/2})
X1 VDD VSS INP OUT OUT opamp
CL OUT 0 {cl}

.control
tran 1n 2.1u
rusage tranpoints
set wr_singlescale
set wr_vecnames
wrdata step.txt v(inp) v(out)
.endc
.end
