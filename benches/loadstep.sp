* loadstep  follower at vcm loaded by 20 uA and unloaded again
* ------------------------------------------------------------------
* Iload draws 20 uA from OUT through Vsense, rising in 1 ns at 0.1 us
* and falling in 1 ns at 1.1 us, so each edge has 1 us to recover.  The
* run starts from the DC operating point.
* ------------------------------------------------------------------
.param load=20u edge=1n apply=0.1u remove=1.1u

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin INP 0 dc {vcm}
X1 VDD VSS INP OUT OUT opamp
CL OUT 0 {cl}
Vsense OUT load 0
Iload load 0 pwl(0 0 {apply} 0 {apply + edge} {load} {remove} {load} {remove + edge} 0)

.control
tran 1n 2.1u
rusage tranpoints
set wr_singlescale
set wr_vecnames
wrdata load.txt i(vsense) v(out)
.endc
.end
