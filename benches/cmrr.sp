* cmrr  common-mode rejection of the op-amp at 10 kHz
* ------------------------------------------------------------------
* L1 holds the follower's operating point and C1 ties INN to Vcm for
* AC, so the loop is open above a fraction of a hertz.  The first
* analysis drives INP alone and gives the differential gain Adm, the
* second drives INP and INN together and gives the common-mode gain
* Acm.  The post reads 20 log10(Adm / Acm) at 10 kHz.
* ------------------------------------------------------------------
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin INP 0 dc {vcm} ac 1
X1 VDD VSS INP INN OUT opamp
CL OUT 0 {cl}
L1 OUT INN 1e15
C1 INN drive 1
Vcm drive 0 dc 0 ac 0

.control
* differential
ac dec 10 100 10meg

* common mode
alter @vcm[acmag] = 1
ac dec 10 100 10meg

let adm = mag(ac1.v(out) / ac1.v(inp))
let acm = mag(v(out) / v(inp))
let inn_dm = mag(ac1.v(inn))
let inn_cm = mag(v(inn))
set wr_singlescale
set wr_vecnames
wrdata cmrr.txt adm acm inn_dm inn_cm
.endc
.end
