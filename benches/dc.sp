* dc  follower powered up from zero by a 10 us and by a 10 ms VDD ramp
* ------------------------------------------------------------------
* The supply current and the offset are read 100 us after each ramp
* ends.  A DC operating point would find the working state of the bias
* core even with its start-up removed, so the bench never starts from
* one.  The post picks the larger current and the offset of larger
* magnitude.
* ------------------------------------------------------------------
.param ramp=10u

Vdd VDD 0 pwl(0 0 {ramp} {vdd})
Vss VSS 0 0
Vin INP 0 dc {vcm}
X1 VDD VSS INP OUT OUT opamp
CL OUT 0 {cl}

.control
* 10 us ramp
tran 50n 110u
rusage tranpoints
meas tran iq_10us_a avg i(vdd) from=100u to=110u
meas tran out_10us_v find v(out) at=110u
meas tran inp_10us_v find v(inp) at=110u
let iq_10us_ua = -iq_10us_a * 1e6
let vos_10us_mv = (out_10us_v - inp_10us_v) * 1e3
print iq_10us_ua vos_10us_mv

* 10 ms ramp
alterparam ramp=10m
reset
tran 10u 10.1m
rusage tranpoints
meas tran iq_10ms_a avg i(vdd) from=10.05m to=10.1m
meas tran out_10ms_v find v(out) at=10.1m
meas tran inp_10ms_v find v(inp) at=10.1m
let iq_10ms_ua = -iq_10ms_a * 1e6
let vos_10ms_mv = (out_10ms_v - inp_10ms_v) * 1e3
print iq_10ms_ua vos_10ms_mv
.endc
.end
