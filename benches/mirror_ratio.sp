* mirror_ratio  output over reference current of both test mirrors
* ------------------------------------------------------------------
* The n mirror takes 10 uA into its diode and its output is held at
* 1.0 V; the p mirror gives 5 uA out of its diode and its output is
* held 1.0 V below VDD.  The error is the output over the ratio of
* finger counts times the reference, less one, in percent.
* ------------------------------------------------------------------
Vdd vdd 0 {vdd}
Vss vss 0 0

* n mirror, 1 to 2
Xn gn vss dn vss mirror_n_1to2
Irn vdd gn 10u
Vdn dn 0 1.0

* p mirror, 1 to 1
Xp gp vdd dp vdd mirror_p_1to1
Irp gp 0 5u
Vdp dp out_p 0
Vop out_p 0 {vdd - 1.0}

* sink array, 1 to 1
Xs gs vss da_s db_s vss sinks_n_w3_l8
Irs vdd gs 16u
XMref gs gs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=8
Vda_s da_s 0 1.0
Vdb_s db_s 0 1.0

.control
op
let n_error_pct = (-i(vdn) / 20e-6 - 1) * 100
let p_error_pct = (i(vdp) / 5e-6 - 1) * 100
let sink_error_pct = (i(vda_s) / i(vdb_s) - 1) * 100
print n_error_pct p_error_pct sink_error_pct
.endc
.end
