* pair_parasitics.spice  hand-made extracted netlist of a pair
.subckt pair_small INP INN DA DB S VDD
X0 DA INP S VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
X1 DB INN S VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
Cw0 DA DB 1e-15
Cw1 DA INP 3e-15
Cw2 DB INN 3.3f
Cw3 DA S 2e-15
Cw4 DB S 2e-15
Cw5 DA VDD 0.5e-15
Cw6 DB VDD 0.5e-15
Cw7 DA INN 0.2f
Cw8 DB INP 0.2f
Cw9 INP INN 4e-15
.ends pair_small
