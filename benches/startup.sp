* startup  supply current of the follower after a 10 us and a 10 ms VDD ramp
* ------------------------------------------------------------------
* VDD rises from zero with no DC operating point first, as in the dc
* bench, so the start-up must bring the bias core up.  Each ramp is
* followed by a hold long enough for the current to be final, and the
* post measures the time from the end of each ramp until the supply
* current stays within 1 percent of its value at the end of the run.
* ------------------------------------------------------------------
.param ramp=10u

* Gear rather than trapezoidal integration, because the trapezoidal
* rule rings by about 1 percent in i(Vdd) from step to step on the ramp.
* A 1 Tohm shunt on every node, as in the sizing, helps through the first
* 50 us of the slow ramp, where VDD is below 20 mV and only leakage sets
* the nodes.  At ss_125_3v6 that ramp took 3328 timepoints without it and
* 1046 with it, and the hot sf, fs and ff corners still take up to 3000.
* It moves the supply current at tt_27_3v3 by 0.03 percent, where a
* 10 Gohm shunt moved it by 3 percent.
.option method=gear rshunt=1e12

Vdd VDD 0 pwl(0 0 {ramp} {vdd})
Vss VSS 0 0
Vin INP 0 dc {vcm}
X1 VDD VSS INP OUT OUT opamp
CL OUT 0 {cl}

.control
set wr_singlescale
set wr_vecnames

* 10 us ramp
tran 50n 60u
rusage tranpoints
let vdd_v = v(vdd)
let supply_a = -i(vdd)
wrdata startup_10us.txt vdd_v supply_a

* 10 ms ramp
alterparam ramp=10m
reset
tran 10u 10.2m
rusage tranpoints
let vdd_v = v(vdd)
let supply_a = -i(vdd)
wrdata startup_10ms.txt vdd_v supply_a
.endc
.end
