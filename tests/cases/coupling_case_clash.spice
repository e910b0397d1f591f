* coupling_case_clash.spice  two nets named apart only by case
.subckt routed_bias VDD VSS NB_U SIG_S SIG_U
Cw0 nb_s VSS 6.20771e-15
Cw1 nb_u VSS 1.10348e-15
Cw10 nb_s SIG_S 3.1e-16
Cw14 SIG_U nb_u 9.71409e-15
Cw15 NB_U SIG_U 2.85591e-15
.ends routed_bias
