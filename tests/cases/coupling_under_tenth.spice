* coupling_under_tenth.spice  shielded line a hair under a tenth of the other
.subckt routed_bias VDD VSS SIG_S SIG_U
Cw0 nb_s VSS 6.20771e-15
Cw1 nb_u VSS 1.10348e-15
Cw10 nb_s SIG_S 9.7130e-16
Cw14 SIG_U nb_u 9.71409e-15
.ends routed_bias
