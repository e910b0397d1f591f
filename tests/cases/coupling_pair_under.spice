* coupling_pair_under.spice  sink output a hair inside 0.186 fF from its bias line
.subckt routed_bias VDD VSS PG_S OUT_S SIG_S PG_U OUT_U SIG_U
X0 OUT_S nb_s VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=2
X1 nb_s PG_S VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=3
Cw0 OUT_S VSS 2.04077e-15
Cw1 OUT_S nb_s 1.8599e-16
Cw2 PG_S VDD 1.19254e-14
Cw3 PG_S nb_s 1.5998e-16
Cw4 VSS nb_s 3.24012e-14
Cw5 SIG_S VSS 1.41987e-14
.ends routed_bias
