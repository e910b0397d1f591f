* aggressor  follower on a VDD rail shared with a bank of 32 inverters
* ------------------------------------------------------------------
* VDD reaches the ideal supply through 1 nH and 0.5 ohm and is held by
* 200 pF of on-chip decoupling.  All 32 inverters switch together at
* 50 MHz, each charging 100 fF from the rail on every rising output.
* The run starts from the DC operating point, and the post reads the
* peak-to-peak of OUT and VDD over whole periods once both have reached
* their periodic steady state.
* ------------------------------------------------------------------

* thick-oxide logic inverter with its load; 0.29 um source and drain diffusions
.subckt inverter in out VDD
Xn out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp out in VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
Cload out 0 100f
.ends inverter

* shared rail
Vsupply supply 0 {vdd}
Rrail supply feed 0.5
Lrail feed VDD 1n
Cdecouple VDD 0 200p

* follower
Vin INP 0 dc {vcm}
X1 VDD 0 INP OUT OUT opamp
CL OUT 0 {cl}

* aggressor bank
Vclock clock 0 pulse(0 {vdd} 1n 1n 1n 9n 20n)
Xbank1 clock bank1 VDD inverter
Xbank2 clock bank2 VDD inverter
Xbank3 clock bank3 VDD inverter
Xbank4 clock bank4 VDD inverter
Xbank5 clock bank5 VDD inverter
Xbank6 clock bank6 VDD inverter
Xbank7 clock bank7 VDD inverter
Xbank8 clock bank8 VDD inverter
Xbank9 clock bank9 VDD inverter
Xbank10 clock bank10 VDD inverter
Xbank11 clock bank11 VDD inverter
Xbank12 clock bank12 VDD inverter
Xbank13 clock bank13 VDD inverter
Xbank14 clock bank14 VDD inverter
Xbank15 clock bank15 VDD inverter
Xbank16 clock bank16 VDD inverter
Xbank17 clock bank17 VDD inverter
Xbank18 clock bank18 VDD inverter
Xbank19 clock bank19 VDD inverter
Xbank20 clock bank20 VDD inverter
Xbank21 clock bank21 VDD inverter
Xbank22 clock bank22 VDD inverter
Xbank23 clock bank23 VDD inverter
Xbank24 clock bank24 VDD inverter
Xbank25 clock bank25 VDD inverter
Xbank26 clock bank26 VDD inverter
Xbank27 clock bank27 VDD inverter
Xbank28 clock bank28 VDD inverter
Xbank29 clock bank29 VDD inverter
Xbank30 clock bank30 VDD inverter
Xbank31 clock bank31 VDD inverter
Xbank32 clock bank32 VDD inverter

.control
* 0.1 ns max step, 28 points a cycle of the rail's 356 MHz ring
tran 0.1n 60n 0 0.1n
rusage tranpoints
set wr_singlescale
set wr_vecnames
wrdata aggressor.txt v(out) v(vdd)
.endc
.end
