* coupling_screened.spice  shielded line with no card to its signal
.subckt routed_bias VDD VSS SIG_S SIG_U
Cw0 nb_s VSS 6.20771e-15
Cw1 nb_u VSS 1.10348e-15
Cw2 SIG_S VSS 4.41092e-15
Cw14 SIG_U nb_u 9.71409e-15
.ends routed_bias
