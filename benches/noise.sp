* noise  input-referred noise density of the follower
* ------------------------------------------------------------------
* The noise analysis writes every generator of every device as well as
* the input-referred and output densities.  sqrnoise keeps them in
* V^2/Hz, so a generator of negative power stays visible to the post
* instead of turning into nan.
* ------------------------------------------------------------------
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin INP 0 dc {vcm} ac 1
X1 VDD VSS INP OUT OUT opamp
CL OUT 0 {cl}

.control
set sqrnoise
noise v(out) Vin dec 5 10 10meg 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt all
.endc
.end
