* mos_dc  on and off drain current of the MOS test instances
* ------------------------------------------------------------------
* Each device sees VDS = VDD; the gate is switched between its source
* (off) and VDD from its source (on).  A shorted dummy or a source
* tied to the wrong net shows as off-state current.
* ------------------------------------------------------------------
Vdd vdd 0 {vdd}
Vss vss 0 0

* n devices: source at VSS, drain current through Vdn*
Xn1 dn1 gn vss vss nfet_w2_l1_nf4
Vdn1 vdd dn1 0
Xn2 dn2 gn vss vss nfet_w5_l0p5_nf1
Vdn2 vdd dn2 0
Vgn gn 0 0

* p devices: source at VDD, drain current through Vdp*
Xp1 dp1 gp vdd vdd pfet_w0p42_l0p5_nf3
Vdp1 dp1 0 0
Xp2 dp2 gp vdd vdd pfet_w4_l2_nf6
Vdp2 dp2 0 0
Vgp gp 0 {vdd}

.control
op
let n1_off_na = i(vdn1) * 1e9
let n2_off_na = i(vdn2) * 1e9
let p1_off_na = i(vdp1) * 1e9
let p2_off_na = i(vdp2) * 1e9
print n1_off_na n2_off_na p1_off_na p2_off_na
alter vgn dc = $&vdd
alter vgp dc = 0
op
let n1_on_ua = i(vdn1) * 1e6
let n2_on_ua = i(vdn2) * 1e6
let p1_on_ua = i(vdp1) * 1e6
let p2_on_ua = i(vdp2) * 1e6
print n1_on_ua n2_on_ua p1_on_ua p2_on_ua
.endc
.end
