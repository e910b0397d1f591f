* coupling_routed.spice  hand-made extraction of two bias lines
.subckt routed_bias VDD VSS PG_S OUT_S SIG_S PG_U OUT_U SIG_U
X0 nb_s PG_S VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 OUT_S nb_s VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X2 nb_u PG_U VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X3 OUT_U nb_u VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
Cw0 nb_s VSS 6.20771e-15
Cw1 nb_u VSS 1.10348e-15
Cw2 SIG_S VSS 4.41092e-15
Cw3 SIG_U VSS 3.02117e-15
Cw4 nb_s VDD 0.41f
Cw5 nb_u VDD 0.39f
Cw6 PG_S nb_s 0.23f
Cw7 PG_U nb_u 0.24f
Cw8 nb_s nb_u 2.1e-16
Cw9 SIG_S SIG_U 9.3e-16
Cw10 nb_s SIG_S 3.1e-16
Cw11 SIG_S nb_s 1.2e-16
Cw12 nb_s SIG_U 5e-17
Cw13 SIG_S nb_u 7e-17
Cw14 SIG_U nb_u 9.71409e-15
Cw15 nb_u SIG_U 2.85591e-15
.ends routed_bias
