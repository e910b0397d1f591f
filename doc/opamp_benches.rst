=================================
apposedpairs op-amp testbenches
=================================

1. Testbenches
==============

The op-amp is signed off by ``signoff run signoff/opamp.toml`` on its schematic, the committed
netlist of the sizing (``apposedpairs/sizing/opamp.spice``), until its layout is built. Every
testbench is a plain ngspice deck in ``benches`` that runs at each of the 19 locked corners and
places the op-amp as a unity-gain follower with ``cl`` = 2 pF on OUT and INP at ``vcm`` = 1.0 V,
unless its entry below says otherwise. Every testbench but psrr has a post script in
``apposedpairs.checks`` that reads what the deck wrote and prints the figures. A post exits
non-zero on a missing, repeated or garbled figure and on a run that did not exercise what it
measures, so the run fails rather than giving a value. The psrr deck measures its figures
itself, and a measurement that fails voids its run. Every transient is followed by ngspice's
count of its timepoints, and the post refuses a run over the cap of its testbench.

The testbenches are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Testbench
     - Method
     - Figures
   * - dc
     - VDD ramps from zero to its corner value in 10 us, and again in 10 ms after a reset,
       with no DC operating point before either. The supply current is averaged over the last
       10 us (50 us for the slow ramp) and the offset is read 100 us after each ramp ends. The
       post (``apposedpairs.checks.ramps``) prints the larger current and the offset of larger
       magnitude, with its sign.
     - iq_ua, vos_mv, and both ramps' figures
   * - ac
     - Loop gain of the follower by double injection (section 2), 40 points a decade from
       0.1 Hz to 1 GHz. The post (``apposedpairs.checks.loop_gain``) reads the gain at 1 Hz,
       the first 0 dB crossing and the phase margin from the continuous phase.
     - gain_db, ugb_mhz, pm_deg
   * - psrr
     - AC on VDD and then on VSS with the loop closed. PSRR is the inverse of the gain from
       the rail to OUT.
     - psrr_10k_db, psrr_1m_db, psrr_vss_10k_db
   * - cmrr
     - The loop held closed for DC by a 1e15 H inductor and opened for AC, with INP driven
       alone and then with INN (section 8).
     - cmrr_10k_db, adm_10k_db, acm_10k_db
   * - noise
     - Noise analysis of the follower, referred to INP, with every device's contribution
       (section 9).
     - vn_10k_nv, vn_1m_nv, the thermal and flicker parts at 10 kHz
   * - tran
     - A 0.5 V step at INP from vcm - 0.25 V and back, 1 ns edges (section 5). The slower
       edge's slew and the later edge's settling are printed.
     - slew_vus, settle_ns
   * - loadstep
     - 20 uA drawn from OUT in 1 ns and released again (section 6). The larger excursion and
       the later recovery of the two edges are printed.
     - droop_mv, recover_ns
   * - aggressor
     - The follower on a VDD rail shared with 32 thick-oxide inverters switching at 50 MHz,
       fed through 1 nH and 0.5 ohm with 200 pF of decoupling (section 7).
     - vout_pp_mv, vdd_pp_mv
   * - swing
     - The open-loop gain at 1 Hz at DC output levels walked up and down from vcm, the loop
       closed for DC through a source that shifts OUT from INN (section 10).
     - vout_high_v, vout_low_v
   * - icmr
     - The same gain reading with INP walked up from vcm (section 10).
     - vcm_high_v
   * - startup
     - The two VDD ramps of the dc testbench, with the supply current recorded (section 10).
       The later time after a ramp's end at which the current stays within 1 percent of its
       final value is printed.
     - settle_us
   * - loop_lc
     - Loop gain broken by a large L and C with a replica load, run only by the probe check
       of section 2.
     - the same as ac

The loop gain reader refuses a run whose phase at 1 Hz is more than 5 degrees from zero (a
probe of the wrong sense reads about 180 degrees), whose phase steps by more than 90 degrees
between two points (a wrapped phase), or whose gain never crosses 0 dB, crosses it more than
once, or starts below it. In the sign-off run of the timed CI run on the commit "Datasheet
test: the make target read without the flags of a calling make", the phase at 1 Hz lay between
-1.33 degrees (ss_m40_3v6) and -0.08 degrees (sf_125_3v6).

2. Loop gain by double injection
================================

A 0 V source (Vprobe) lies in the loop between OUT and INN, and a current source (Iprobe)
feeds OUT. The first AC analysis injects a voltage with Vprobe and gives Tv = -v(OUT)/v(INN).
The second injects a current with Iprobe and gives Ti as the current into the op-amp's output
over the current on to INN. The loop gain is T = (Tv Ti - 1)/(2 + Tv + Ti), which holds for any
loading on either side of the break. The project's tests run the ac deck's control section on
a synthetic loop (an inverting amplifier of gain 1000 with 10 kohm of output resistance into
20 kohm and 1 nF), where it matches the exact A Zl/(Zl + Zo) within 1e-6 dB and 1e-6 degrees
at every point, and turned round, where the reader refuses its phase of 180 degrees at 1 Hz.

The probe check (``make probe``, that is ``python3 -m apposedpairs.checks.probe``, which CI
runs) simulates the ac deck and the loop_lc deck at tt_27_3v3 on the committed schematic and
fails when the probe's gain at 1 Hz differs by more than 1 dB, its UGB by more than 5 percent
or its phase margin by more than 2 degrees from the L/C break. The run of ``make probe`` on
the commit "Probe check: the ac bench's loop gain against an L/C break with a replica load at
tt_27_3v3; pending rows of the built benches" gave the following figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Probe (ac deck)
     - L/C break with replica (loop_lc deck)
     - Difference
   * - Gain at 1 Hz
     - 105.396 dB
     - 105.396 dB
     - 0.000 dB
   * - UGB
     - 22.614 MHz
     - 22.649 MHz
     - -0.154 %
   * - Phase margin
     - 87.147 deg
     - 87.217 deg
     - -0.070 deg

The replica matters. In the L/C break, C1 drives INN from the source, so OUT no longer carries
the input current of INN, the gate of a 384 um2 pair. A scratch run of the loop_lc deck
without X2, with the same corner and schematic, read 24.111 MHz and 89.905 degrees, 6.6
percent and 2.76 degrees above the probe. The replica (X2) is a second op-amp with its own
L/C break whose INN is driven from OUT through C2, so it draws from OUT the current that INN
draws in the closed loop. Its inductor is 1e15 H rather than 1 GH, because its output swings
by the loop gain and at 1 GH it loaded OUT through L2 enough to take 4.2 dB off the gain at
1 Hz.

The figures of the probe check use the project's simulator options (``.option method=gear
rshunt=1e12 noopiter``), and sign-off runs the same deck with its own, so its ac figures at
tt_27_3v3 differ slightly (22.626 MHz and 87.147 degrees).

3. Power-up
===========

The dc testbench never starts from an operating point, because a DC solution finds the working
state of the constant-gm core even without its start-up. Both ramps read offsets within
0.001 mV of each other at every corner and sample. The power-up ramps found a second, false
state of the simulation. The res_xhigh_po body model's resistance falls to zero at about 7 V for each um
of the resistor's length and is negative beyond, and with only an NMOS drain junction on the
node between Rc and Cc, 4 of the 80 ramps of the offset Monte Carlo and the 10 us ramp at
fs_m40_3v6 left that node at about 620 V, the stage-1 output below VSS and OUT at VDD. A PMOS
drain junction to VDD on that node (MC2), and on the Rbias node for the same reason (MB18),
bounds both nodes to the rails, and no ramp of the sign-off run has stayed there since. The
apposedpairs op-amp sizing, section 4, gives the detail.

4. Faults
=========

Each circuit fault is a patch of the committed schematic in ``tests/faults``, listed as a
``[[fault]]`` of ``signoff/opamp.toml``. Sign-off applies it to a copy of the project and
simulates the named row alone at every corner, and the fault must turn the row from met to
failed. The project's tests apply each patch to a copy of the schematic and check the change
it makes. The faults and the figures that caught them in the sign-off run named in section 1 are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 34 12 38

   * - Fault
     - Change
     - Row
     - Caught by
   * - cc_quarter
     - Cc from four MiM units to one
     - pm
     - 10.5 deg at ff_125_3v0, 10.5 to 29.3 deg over the 19 corners
   * - tail_third
     - M1 from seven fingers to two
     - ugb
     - 4.27 MHz at ss_m40_3v0, 4.27 to 7.77 MHz
   * - pair_asymmetric
     - M3a from 32 fingers to 28, M3b unchanged
     - offset_sys
     - 9.70 mV at ff_125_3v0, 6.50 to 9.70 mV
   * - bias_short_vdd
     - vbn, the M7 sink bias, joined to VDD by a 0 V source
     - psrr_10k
     - 0.00 dB at ss_m40_3v0_rclow, 0.00 to 2.18 dB
   * - startup_removed
     - every start-up device (MS1 to MS3) left out
     - offset_sys
     - -999.7 mV at fs_125_3v6, -999.7 to -531.0 mV

Without the start-up the core stays off after both ramps at all 19 corners. The supply current
reads 0.0002 to 0.006 uA, which meets the iq row, and OUT stays near VSS, which offset_sys
catches. With vbn at VDD the sinks pull the stage-1 output low, M9 turns off and M8 ties OUT
to VDD, so the supply reaches OUT directly.

5. Input step
=============

The tran testbench steps the follower's input by 0.5 V and back. INP rests at vcm - 0.25 V,
rises to vcm + 0.25 V in 1 ns at 0.1 us and falls back in 1 ns at 1.1 us, and the run stops at
2.1 us, so each edge has 1 us of its own. The run starts from the DC operating point with a
time step of 1 ns, and the deck writes v(inp) and v(out). The post
(``python3 -m apposedpairs.checks.steps tran``) finds both edges on v(inp) and judges each one
in its window, which runs from the last sample at which the input rests before the edge to the
last such sample before the next edge (or the end of the run). The figures are defined in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Figure
     - Definition
   * - slew_vus
     - 60 percent of the output's swing over the time between its first crossings of 20 and
       80 percent of the swing, the swing running from the output at rest before the edge to
       its value at the window's end. The slower edge is printed.
   * - settle_ns
     - Time from the start of the input edge, where the input has moved 1 percent of the
       step, to the last exit of the output from a band of 5 mV (1 percent of the step) around
       its value at the window's end. The later edge is printed.

The post refuses a run whose input does not span 0.5 V within 1 percent, does not rise once and
then fall once, or whose output moves by more than 5 percent away from the input's step. It
also refuses an edge whose output never crosses 80 percent of its swing, never leaves the band,
or is still outside the band in the last 250 ns of its window, because its final value would
then not be a settled one. In the sign-off run of section 5.2 every edge settles within 110 ns,
so the refusal is far from the figures.

5.1 Hand calculation
--------------------

During slewing the pair carries its whole tail current to one side, and the folded cascode
delivers it to the stage-1 output o1, which sits nearly still while Cc carries the current. On
the falling edge the tail is held by INP, so the slew rate is I_tail/Cc. On the rising edge the
tail follows INN up, and the source junctions of the 64 pair fingers (cbs) take their share, so
the rate is I_tail/(Cc + 64 cbs). The rising output also needs M8 to carry (CL + Cc) times the
rate, and M8's bias current allows 17.6 V/us at tt_27_3v3 and 12.1 V/us at ss_m40_3v0, so
stage 1 sets both edges at both corners. The settling time is the slewing time down to an error
of SR tau, plus a single pole of tau = Cc/gm1 from there to the 5 mV band.

The inputs are the operating point of the follower at vcm, taken with the project's simulator
options by the tests of the post (``python3 -m pytest tests/test_steps.py``) on the committed
schematic. The following table compares the hand figures with the run of section 5.2.

.. list-table::
   :header-rows: 1
   :widths: 28 24 16 16 16

   * - Figure
     - Inputs
     - Hand
     - Run
     - Error
   * - slew, rising, tt_27_3v3
     - I_tail 15.85 uA, Cc 1.260 pF, 64 cbs 0.111 pF
     - 11.56 V/us
     - 11.82 V/us
     - -2.2 %
   * - slew, falling, tt_27_3v3
     - I_tail 15.85 uA, Cc 1.260 pF
     - 12.58 V/us
     - 13.05 V/us
     - -3.6 %
   * - settle, tt_27_3v3
     - rising slew, gm1 135.8 uS, tau 9.28 ns
     - 62.4 ns
     - 72.5 ns
     - -14 %
   * - slew, rising, ss_m40_3v0
     - I_tail 11.15 uA, Cc 1.426 pF, 64 cbs 0.118 pF
     - 7.22 V/us
     - 7.55 V/us
     - -4.3 %

The figures of each edge were read from the run's waveforms with the post's own functions, of
which the post prints only the worse. The test compares the hand slew rate of the rising edge
with the datasheet's slew figure within 6 percent, so a page that carried the falling edge,
13 percent above the hand figure, would fail it. It compares the settling time within 20
percent. The run settles later than the hand figure because its last 50 mV decay with a time
constant of about 12.5 ns at tt_27_3v3, not 9.28 ns.

5.2 Figures and the missed corners
----------------------------------

The run of ``signoff run signoff/opamp.toml`` on the commit "Op-amp tran and loadstep benches
with their post: slew, settling, droop and recovery over both edges", on the schematic, gave
the figures below. The rising edge is the slower one at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Range over the 19 corners
     - Limit
   * - slew_vus
     - 7.546 (ss_m40_3v0) to 19.65 (ff_125_3v6)
     - at least 10
   * - settle_ns
     - 45.12 (ff_125_3v6) to 108.4 (ss_m40_3v0)
     - at most 200

The slew row is missed at four cold corners, listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - slew_vus
   * - ss_m40_3v0
     - 7.546
   * - ss_m40_3v6
     - 7.981
   * - sf_m40_3v0
     - 9.670
   * - fs_m40_3v0
     - 9.826

The tail current follows the constant-gm core, which Rbias sets. At ss_m40_3v0 the tail carries
11.15 uA, against 15.85 uA at tt_27_3v3, into Cc at its high corner (1.426 pF) and 0.118 pF of
junctions, and the hand figure of 7.22 V/us matches the run. The same process and temperature
with low resistors and capacitors (ss_m40_3v0_rclow) reads 13.54 V/us, so the resistor and
capacitor corner accounts for most of the loss. Meeting 10 V/us at ss_m40_3v0 needs a tail of
15.4 uA there, about 1.4 times the present one, which is a change of the sizing and not of the
bench.

5.3 Cost
--------

A run at tt_27_3v3 takes 3.9 s of wall time on one core (``taskset -c 5 signoff sim
signoff/opamp.toml tran --corner tt_27_3v3 --schematic --samples 0``, the median of three, while
a sign-off run held two other cores) and 2120 timepoints. The time step holds the count at 2120
at every corner, and the post refuses a run of more than 4000.

6. Load step
============

The loadstep testbench holds the follower at vcm and draws 20 uA from OUT through a 0 V source
(Vsense). The load current rises in 1 ns at 0.1 us and falls in 1 ns at 1.1 us, and the run
stops at 2.1 us, so each edge has 1 us of its own. The run starts from the DC operating point
with a time step of 1 ns, and the deck writes i(vsense) and v(out). The post
(``python3 -m apposedpairs.checks.steps loadstep``) finds both edges on the load current and
judges each in its window as in section 5. The figures are defined in the following table. Each
is the worse of the two edges, the load applied and the load removed.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Figure
     - Definition
   * - droop_mv
     - The largest excursion of the output from its value at rest before the edge, in either
       direction. The larger of the two edges is printed.
   * - recover_ns
     - Time from the start of the load edge, where the current has moved 1 percent of 20 uA,
       to the last exit of the output from a band of 1 mV around its value at the window's end.
       The later of the two edges is printed.

The post refuses a run whose load current does not start at zero, does not span 20 uA within 1
percent, or does not rise once and then fall once. It also refuses an edge whose largest
excursion has the wrong sense (the output must fall when the load is applied and rise when it
is removed), whose output never leaves the 1 mV band, or whose output is still outside the band
in the last 250 ns of its window.

6.1 Hand calculation
--------------------

For the fast part of the step the follower's output is a tank. With o1 tied to OUT through Cc,
M9 answers at once as a conductance gm9, stage 1 returns gm1 through Cc, and the loop's
integrator (gm1/Cc into M9) acts as an inductance. The output node is then a parallel G, L and
CL with G = gm9 - gm1 and L = Cc/(gm1 gm9). The droop is the peak of its response to a current
step, I/(CL wd) exp(-alpha tp) sin(wd tp) at tp = atan(wd/alpha)/wd, with alpha = G/(2 CL). The
recovery is the time for the envelope I/(CL wd) exp(-alpha t) to fall to 1 mV. Rc is left out
of the tank. With its direct path, gm1 Rc on top of gm9, the same tank peaks at 14.0 mV, 38
percent below the run, while without it the tank peaks 18 percent above, and the run lies
between the two.

Two simpler figures miss the run by more than the tolerance. The charge that the load draws
from CL in the loop's response time, 20 uA / (2 pi UGB) / 2 pF with the UGB of 22.63 MHz that
the ac testbench reads at tt_27_3v3, gives 70.3 mV, because M9 answers through Cc long before
the loop does. The second stage's resistance alone, 20 uA / gm9, gives 33.2 mV, because CL
takes up the first nanoseconds of the step while the loop pulls the output back.

The inputs come from the same operating point as in section 5.1, and the following table
compares the hand figures with the run of section 6.2.

.. list-table::
   :header-rows: 1
   :widths: 28 24 16 16 16

   * - Figure
     - Inputs
     - Hand
     - Run
     - Error
   * - droop, tt_27_3v3
     - gm1 135.8 uS, gm9 601.8 uS, Cc 1.260 pF, CL 2 pF
     - 26.61 mV
     - 22.59 mV
     - +18 %
   * - recover, tt_27_3v3
     - the same tank, alpha 116.5 per us, wd 137.3 rad per us
     - 36.8 ns
     - 49.9 ns
     - -26 %

The test compares the droop within 25 percent and the recovery within 30 percent. The run
recovers later than the hand figure because its output returns from 5 mV to 1 mV with a time
constant of 13 to 15 ns, against the tank's 1/alpha of 8.6 ns.

6.2 Figures
-----------

The run named in section 5.2 gave the figures below. The removed load gives the larger droop
and the later recovery at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Range over the 19 corners
     - Limit
   * - droop_mv
     - 17.98 (ff_m40_3v6) to 26.66 (ff_125_3v0_rchigh)
     - at most 50
   * - recover_ns
     - 33.74 (ff_m40_3v6) to 67.87 (ss_m40_3v0)
     - at most 500

6.3 Cost
--------

A run at tt_27_3v3 takes 3.3 s of wall time on one core (``taskset -c 5 signoff sim
signoff/opamp.toml loadstep --corner tt_27_3v3 --schematic --samples 0``, measured as in section
5.3) and 2120 timepoints. The count is 2120 at every corner, and the post refuses a run of
more than 4000.

7. Aggressor
============

The aggressor testbench (``benches/aggressor.sp``) places the follower on a VDD rail that it
shares with a bank of 32 thick-oxide inverters. The rail reaches the ideal ``vdd`` supply
through 1 nH and 0.5 ohm in series and is held by 200 pF of on-chip decoupling to ground, and
VSS is ground. Each inverter is an nfet_g5v0d10v5 of W = 1 um and a pfet_g5v0d10v5 of W = 2.5
um, both at L = 0.5 um with 0.29 um source and drain diffusions, and drives its own 100 fF
load. Run alone in ngspice on the kit's tt models at 27 C from an ideal 3.3 V supply, with the
same input, one inverter pulls that load down in 1.01 ns and up in 1.06 ns (10 to 90 percent).
The inverter is
a subcircuit of the deck, placed 32 times, which sign-off keeps as written. One ideal pulse
source drives every input at 50 MHz with 1 ns edges, so the whole bank switches at once.

The run starts from the DC operating point and lasts 60 ns with a maximum step of 0.1 ns. The
post (``apposedpairs.checks.aggressor``) reads OUT and VDD from 20 to 60 ns, two whole periods,
and prints the peak-to-peak of each over that window as vout_pp_mv and vdd_pp_mv. The first
period is skipped because the rail's ring decays with 2L/R = 4 ns and the follower's loop with
about 7 ns, and the first edge starts from rest. At every corner of the run below, OUT and VDD
swing 0.72 to 0.81 percent less in that period than in the next, and the two periods of the
window agree within 0.007 percent. The same deck run for 2 us at tt_27_3v3 (``signoff sim
signoff/opamp.toml aggressor --corner tt_27_3v3 --schematic --samples 0`` on a copy whose only
change was the stop time) moved the mean of OUT by 0.011 mV from the first 40 ns to the last
and left both peak-to-peak figures unchanged to four digits, so no slow drift of the bias is
missed by the short run. The post
refuses a run when the two periods of the window differ by more than 0.1 percent in either
figure, when the rail swings less than 5 mV (a bank that did not switch), when the data do not
span the window, when the waveform is missing or garbled, and when the transient exceeds 1200
timepoints.

The figures at each corner are listed below. They come from ``signoff run
signoff/opamp.toml`` on the schematic, on the commit "Aggressor bench: follower beside 32
switching inverters on a shared rail, post with the window and step-count refusals", and every
figure of this section is from that run unless another is named.

.. list-table::
   :header-rows: 1

   * - Corner
     - vout_pp_mv (mV)
     - vdd_pp_mv (mV)
   * - tt_27_3v3
     - 4.560
     - 46.75
   * - ss_m40_3v0
     - 4.305
     - 40.97
   * - ss_m40_3v6
     - 5.399
     - 56.55
   * - ss_125_3v0
     - 3.293
     - 32.46
   * - ss_125_3v6
     - 4.236
     - 45.56
   * - ff_m40_3v0
     - 4.832
     - 46.28
   * - ff_m40_3v6
     - 5.902
     - 61.75
   * - ff_125_3v0
     - 3.764
     - 37.86
   * - ff_125_3v6
     - 4.694
     - 51.33
   * - sf_m40_3v0
     - 4.408
     - 40.99
   * - sf_m40_3v6
     - 5.580
     - 57.20
   * - sf_125_3v0
     - 3.371
     - 32.78
   * - sf_125_3v6
     - 4.352
     - 46.41
   * - fs_m40_3v0
     - 4.648
     - 45.86
   * - fs_m40_3v6
     - 5.631
     - 60.91
   * - fs_125_3v0
     - 3.624
     - 37.15
   * - fs_125_3v6
     - 4.506
     - 50.18
   * - ss_m40_3v0_rclow
     - 4.416
     - 40.96
   * - ff_125_3v0_rchigh
     - 3.702
     - 37.86

The aggressor row (vout_pp_mv at most 10 mV) is met at every corner. Its worst figure is
5.90 mV at ff_m40_3v6, where the rail swings most (61.75 mV). Both figures rise with the
supply, because the bank's charge does, and fall with temperature as the inverters' edges
slow.

7.1 Rail ripple
---------------

On each falling input every inverter charges its load from the rail, a charge of
Q = 32 x 100 fF x 3.3 V = 10.56 pC at tt_27_3v3. The rising input only draws the crossover
current and disturbs the rail far less. Two simple bounds frame the ripple.

* If the decoupling supplied the whole edge, the rail would dip by Q/C = 52.8 mV and ring back
  up by nearly as much, 90 mV peak to peak.
* If the edge were slow against the rail, the rail would follow R i + L di/dt. The current
  lasts for the input edge and the output edge together, so as a triangle of 2 ns it peaks at
  10.56 mA, which gives R i = 5.3 mV and L di/dt = 10.6 mV. With the slope turning over at the
  peak, the ripple would be 2 L di/dt + R i = 26 mV.

The charge over the decoupling sets vdd_pp. L and the decoupling resonate at 356 MHz with a
characteristic impedance of 2.24 ohm and a Q of 4.5, and the 2 ns pulse is not much longer
than the tank's half period of 1.4 ns. The inductor supplies only part of the charge during
the edge, and its current then overshoots and lifts the rail above the supply by about as
much as it fell. The ring has decayed to 8 percent by the rising input edge 10 ns later. The
inverters' own capacitance, mostly the 3.7 fF of the pfet's gate (1.25 um2 of the kit's 11.75
nm oxide), which the falling input pulls from the rail, adds about 4 percent to Q and is left
out.

The hand figure (``rail_ripple_mv`` in the post module) convolves the 2 ns triangle of charge
Q with the impulse response of the tank. It gives 43.8 mV against the run's 46.75 mV at
tt_27_3v3, 6.3 percent low. The project's tests hold the two within 15 percent, reading the
run's figure from the table above, and check that the same function reaches 90 mV for a very
short edge and R i + 2 L di/dt for a very slow one.

7.2 Output disturbance
----------------------

The ring at 356 MHz lies far above the follower's unity-gain bandwidth, so the loop does
nothing to reject it. OUT is the gate of the input pair's M3b (INN). The pair's tail follows
the n-well, which is VDD, and OUT follows the tail through the pair's gate capacitance against
CL. At tt_27_3v3, vout_pp_mv over vdd_pp_mv is 0.098, and over the corners it lies between
0.090 (fs_125_3v6) and 0.108 (ss_m40_3v0_rclow).

The hand divider takes the gate capacitance of M3b from the gm/ID table of the pfet at
tt_27_3v3 (2.96 fF for each um of width at L = 2 um and the pair's 41.7 nA/um, 569 fF in all)
against the 2 pF of CL, driven by a tail that follows the bulk by gmb/(gm + gmb) = 0.25. It
gives 0.056 of the rail, 2.45 mV against the datasheet's 4.56 mV, so it holds only about half
the coupling. That comparison stays in the tests as a listed miss.

7.3 Cost
--------

The transient takes 644 timepoints at 18 corners and 645 at ff_m40_3v6, and the post's cap
is 1200. With ``taskset -c 2 signoff sim signoff/opamp.toml aggressor --corner CORNER
--schematic --samples 0``, a run took 2.5 s of wall time at tt_27_3v3 and 2.5 s at
ff_m40_3v6. Timed one after the other at all 19 corners while other work shared the machine,
the runs took 2.3 to 7.2 s. The step count is the same at every corner, so the spread is the
load of the machine. The 0.1 ns maximum step gives 28 points in a cycle of the ring. Halved
to 0.05 ns it reads 4.584 mV and 46.98 mV at tt_27_3v3 (0.5 percent higher) for 1243
timepoints, and doubled to 0.2 ns it reads 4.536 mV and 46.40 mV for 348, in runs of the
sign-off deck of this section with only the maximum step changed.

8. Common-mode rejection
========================

The cmrr testbench (``benches/cmrr.sp``) opens the follower's loop for AC and keeps it closed for
DC. A 1e15 H inductor (L1) from OUT to INN holds the operating point of the follower, and a 1 F
capacitor (C1) ties INN to a second source (Vcm). Two AC analyses run from 100 Hz to 10 MHz at
10 points a decade. The first drives INP alone, which gives the differential gain Adm, and the
second drives INP and Vcm together, which gives the common-mode gain Acm. The deck writes both
magnitudes and the magnitude of v(INN) in each analysis to ``cmrr.txt``. The post
(``apposedpairs.checks.cmrr``) interpolates each gain in dB over log frequency and prints the
figures listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - cmrr_10k_db
     - 20 log10(Adm/Acm) at 10 kHz, the figure of the row cmrr_10k
   * - adm_10k_db
     - Adm at 10 kHz
   * - acm_10k_db
     - Acm at 10 kHz

The post refuses a run that did not measure what it names. Adm must be at least 100 at 10 kHz,
because the open loop reads 1250 to 2220 there over the corners and a loop left closed reads 1.
v(INN) must stay below 1e-3 of the drive in the differential analysis and within 1e-3 of it in
the common-mode analysis. A gain that is zero or negative anywhere in the sweep, a sweep that
does not reach 10 kHz and a missing or garbled file are refused as well.

Acm falls with frequency as Adm does, since both currents of the first stage reach OUT through
the Miller-compensated second stage. The CMRR is therefore flat at low frequency (103.75 dB at
100 Hz and 103.76 dB at 10 kHz in the run at tt_27_3v3) and is the ratio of the first stage's
differential and common-mode transconductances. A common-mode input moves the tail node, and
the tail's output resistance turns that into a current that divides equally between the fold
nodes. With r_tail = 1.22 Mohm for M1 (gds from the gm/ID tables at 15.75 uA) and
gm3 = 134.2 uS, 2 gm3 r_tail is 329 (50.3 dB), which is the rejection the stage would have if each side's
current reached the output alone. The mirror load subtracts the two halves, and its
cancellation supplies the rest of the 103.76 dB. The figure is large at every corner, and the
row has about 29 dB of margin at its worst corner.

The sign-off run named at the end of section 9 gave the following figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Corner
   * - cmrr_10k_db, tt_27_3v3
     - 103.76 dB
     - tt_27_3v3
   * - cmrr_10k_db, least
     - 98.97 dB
     - sf_m40_3v6
   * - cmrr_10k_db, greatest
     - 118.70 dB
     - ss_m40_3v0_rclow
   * - adm_10k_db and acm_10k_db, tt_27_3v3
     - 64.13 dB and -39.63 dB
     - tt_27_3v3

A run of the deck at tt_27_3v3 takes 1.1 s of wall time on one core (ngspice alone, on the
deck that ``signoff sim signoff/opamp.toml cmrr --corner tt_27_3v3 --schematic --samples 0``
writes). The bench has no transient, so it has no timepoint cap. The project's tests run the
deck on an ideal amplifier with Adm = 10000.05 and Acm = 0.1, where it reads 100.0000 dB.

9. Noise
========

The noise testbench (``benches/noise.sp``) runs the ngspice noise analysis of the follower from
Vin at INP to OUT, 5 points a decade from 10 Hz to 10 MHz, with a summary at every point. It sets
``sqrnoise``, so every vector is a power in V^2/Hz, and writes every vector of the noise plot
to ``noise.txt`` (about 1.7 MB at each corner). The post (``apposedpairs.checks.noise``) reads
the input-referred density in log-log interpolation and prints the figures listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - vn_10k_nv
     - input-referred density at 10 kHz in nV/rtHz, the figure of the row noise_10k
   * - vn_1m_nv
     - the same at 1 MHz, where channel thermal noise dominates
   * - vn_thermal_10k_nv
     - the channel thermal generators of every MOS device at 10 kHz, referred to the input
   * - vn_flicker_10k_nv
     - the flicker generators of every MOS device at 10 kHz, referred to the input
   * - gain_10k
     - gain from INP to OUT at 10 kHz, the output over the input-referred density

The kit gives a fully-on nfet_g5v0d10v5 of short channel a negative channel thermal noise,
and a noise analysis that contains one reads low, or nan without ``sqrnoise``. The post refuses a run in which any generator has a negative power at any
frequency, naming the lowest, and a run whose input-referred or output density is zero or
negative. It also refuses a gain outside 0.9 to 1.1, because an op-amp that does not follow
(a dead bias or a false operating point) would read its own output noise against a small
gain. The project's tests place a fully-on 0.42/0.5 um nfet in the input of an ideal follower,
where its thermal generator reads negative and the post refuses the run, and a 10 kohm
resistor in the same place, where the post reads its 4kTR within 0.1 percent.

One device of the op-amp is a fully-on nfet. In the operating point of the noise deck at
tt_27_3v3, the start-up's sense device MS2 (four fingers of 3/8 um) holds su at 11.8 mV with
1.08 V on its gate, deep in the linear region. Its channel is 8 um long, and its thermal generator reads positive at every corner.
The junction devices MC1, MC2, MB17 and MB18 have their gates on their sources and are off,
and the start-up switches MS1 are held off by su. No generator of the sign-off run is
negative at any corner or frequency.

The hand calculation (``apposedpairs.checks.noise.hand_density``) refers the drain current noise of the pair
(M3), the sinks (M7) and the mirror load (M4) to the input through gm3, both sides of each.
The thermal part is 4kT gamma gm with gamma = 2/3, which gives the familiar
(8kT gamma/gm3)(1 + gm7/gm3 + gm4/gm3). The flicker part is the kit's unified model
(fnoimod = 1) with its noia, noib, noic and ef, taken in strong inversion with the drain end
pinched off and the overdrive 2 ID/gm of the square law. For a group of gate area W L this
gives a gate density of kT q^2 (noia ln(1 + N0/N*) + noib N0 + noic N0^2/2) / (2 Cox^2 W L
f^ef 1e10), with N0 = Cox Vov/q and N* = n kT Cox/q^2, combined with the model's weak-inversion
term. gm, the currents and n = 1 + gmb/gm come from the gm/ID tables through the sizing at
tt_27_3v3 (gm3 = 134.2 uS, gm7 = 118.5 uS, gm4 = 35.1 uS). The mirror load's and the sinks'
flicker noise sets the 10 kHz figure, and channel thermal noise sets the figure at 1 MHz.

The hand figures are compared below with the sign-off run at tt_27_3v3. The group figures of
the run are the sums of the ``.id`` and ``.1overf`` generators of each group in its
``noise.txt`` at 10 kHz.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at tt_27_3v3
     - Hand
     - Run
     - Error
   * - vn_10k_nv
     - 37.59 nV/rtHz
     - 37.53 nV/rtHz
     - +0.2 %
   * - vn_1m_nv
     - 19.27 nV/rtHz
     - 20.73 nV/rtHz
     - -7.0 %
   * - thermal at 10 kHz
     - 18.79 nV/rtHz
     - 20.09 nV/rtHz
     - -6.5 %
   * - flicker at 10 kHz
     - 32.56 nV/rtHz
     - 31.69 nV/rtHz
     - +2.7 %
   * - pair, thermal and flicker
     - 12.83, 6.74 nV/rtHz
     - 9.98, 8.01 nV/rtHz
     -
   * - sinks, thermal and flicker
     - 12.06, 22.07 nV/rtHz
     - 16.40, 19.47 nV/rtHz
     -
   * - mirror load, thermal and flicker
     - 6.56, 22.96 nV/rtHz
     - 5.90, 23.38 nV/rtHz
     -

The thermal total agrees better than its parts. The kit's holistic thermal model gives the pair
in moderate inversion (gm/ID = 16.8 /V) about 0.4 times 4kT gm, and the 8 um sinks about 1.2
times, against 2/3 for both in the hand calculation. The cascodes M5 and M6 add 3.8 nV/rtHz of
flicker noise, which the hand calculation leaves out. The project's tests compare the hand
figure at 10 kHz with the noise_10k figure of the datasheet page at tt_27_3v3 within 15
percent.

The figures of this section and the last come from ``signoff run signoff/opamp.toml`` on the
committed schematic, on the commit "Op-amp cmrr and noise testbenches, their posts and
datasheet rows". noise_10k lies between 32.48 nV/rtHz
(ff_m40_3v6) and 43.07 nV/rtHz (ff_125_3v0_rchigh), so the row is met at every corner with
at least 6.9 nV/rtHz of margin. A run of the deck at tt_27_3v3 takes 0.9 s of wall time on
one core (ngspice alone, on the deck of ``signoff sim``), and the bench has no transient and no
timepoint cap.

10. Swing, input range and power-up
===================================

10.1 Gain walks
---------------

The swing and icmr testbenches read the open-loop gain of the op-amp at a series of DC
operating points, each in an AC analysis at 1 Hz. L1 (1 GH) closes the follower's loop for DC
and C1 (1 F) holds INN at AC ground, so v(OUT) for 1 V on INP is the open-loop gain. In the
swing testbench a DC source (Vshift) between OUT and L1 holds OUT at vcm plus its value, and in
the icmr testbench INP itself is moved. The derivative of a DC sweep is not used, because at
60 dB it rests on differences of microvolts at the input.

Every walk starts at vcm and moves away from it in strides of 320 mV. A stride that lands below
60 dB or past a rail is taken again from the last point above in strides of 80 mV, and then of
20 mV, and the walk ends at the first 20 mV point below 60 dB. The 60 dB crossing is
interpolated linearly in dB between the last two points. The swing testbench walks OUT up and
then down, and the icmr testbench walks INP up. The DC level of OUT and the supply current of
each point are read in the same AC analysis by B sources that multiply them by Vread, a source
with an AC value of 1 and no DC value, so that their AC outputs equal the DC values.

Every operating point is solved by gmin stepping from zero with a 1 Tohm shunt on every node,
the sizing's own settings (options noopiter and rshunt). Newton's method from the junction
guesses can settle where the body model of Rc has a negative resistance, with cm tens of volts
outside the rails. Without both settings the swing walk at ff_125_3v0 found such a point with
OUT at 2.68 V and read -279 dB there, and with the shunt alone the icmr walk at ff_m40_3v0
found one with INP at 2.08 V. With both settings the swing walk at ff_125_3v6 still found one
with OUT at 2.28 V, so a point whose supply current lies outside 10 uA to 1 mA, or whose gain
is below -40 dB, is solved again. The first retry runs ngspice's Newton iteration ahead of its
gmin stepping, and the second spice3 gmin stepping in ten steps with source stepping after it.
The gain bound was added after the crossing study's icmr walk at ff_m40_3v0_rchigh met a false
state with INP at 2.06 V that drew 24 uA, inside the window, and read -345 dB. There gmin
stepping alone left cm at 40 V and spice3 gmin stepping at 11 mV, and only Newton's iteration
found the working point (69.0 dB), which moved that corner's vcm_high_v from 2.041 V to
2.102 V in ``signoff sim studies/crossings/opamp.toml icmr --corner ff_m40_3v0_rchigh
--schematic --samples 0``. With the retries as they are now, ``signoff sim signoff/opamp.toml
swing`` and ``icmr`` (``--schematic --samples 0``) gave the same figures at all 19 corners as
the sign-off run of section 10.4.

The post (``python3 -m apposedpairs.checks.gain_sweep swing``, or ``icmr``) prints the
figures listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 30 40

   * - Figure
     - Row
     - Walk (file)
     - Figure read
   * - vout_high_v
     - swing_high
     - OUT up from vcm (``swing_up.txt``)
     - OUT at the first crossing of 60 dB
   * - vout_low_v
     - swing_low
     - OUT down from vcm (``swing_down.txt``)
     - OUT at the first crossing of 60 dB
   * - vcm_high_v
     - icmr_high
     - INP up from vcm (``icmr.txt``)
     - INP at the first crossing of 60 dB

The post refuses a walk, and the run gives no figure, in the cases below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Walk
     - Reason
   * - first point already below 60 dB
     - the amplifier does not have the gain at vcm, so nothing above 60 dB was measured
   * - never below 60 dB
     - the crossing was not reached; the walk's range must reach past it, so the swing walks
       run to the rails and the icmr walk to VDD
   * - level not moving away from vcm at every point
     - a point off the walk, such as an operating point outside the rails
   * - supply current outside 10 uA to 1 mA at any point
     - a bias core that is off, or a state outside the rails (the follower draws 77 to 156 uA
       at vcm)
   * - gain below -40 dB at any point
     - a state outside the rails; every working point of the walks read at least 4 dB over the
       corners of the sign-off run and of both studies
   * - the two points around the crossing more than 25 mV apart
     - a crossing interpolated over a coarse stride
   * - missing file, columns other than step, level, gain_db and supply_ua, fewer than two
       points, or a value that is not a finite number
     - garbled output

The project's tests run both decks on synthetic amplifiers of known gain: a tanh stage whose
gain falls toward both rails and a stage whose gain falls linearly with INP. The swing walks
read the exact gain within 0.01 dB at every point and give the interpolation of the exact curve,
and the icmr figure lies within 2 mV of the exact crossing.
Linear interpolation in dB reads inside the true crossing where the gain bends down sharply. A
walk at tt_27_3v3 in 2.5 mV steps put the crossings at 3.2846 V and 0.0419 V, against 3.2809 V
and 0.0423 V from the testbench.

10.2 Power-up settling
----------------------

The startup testbench ramps VDD from zero in 10 us and, after a reset, in 10 ms, with no DC
operating point of the powered circuit, as the dc testbench does. The fast ramp is followed by
a hold of 50 us and the slow one by 0.2 ms, and the deck writes VDD and the supply current of
each. It integrates by Gear's method, because the trapezoidal rule rang by about 1 percent of
the supply current from step to step on the ramp. A 1 Tohm shunt on every node, as in the
sizing, helps through the first 50 us of the slow ramp, where VDD is below 20 mV and only
leakage sets the nodes. At ss_125_3v6 that ramp took 3328 timepoints and 63500 Newton
iterations without the shunt and 1046 timepoints with it, and the hot sf, fs and ff corners
still take up to 3000. The shunt moves the supply current at tt_27_3v3 by 0.03 percent, where
a 10 Gohm shunt moved it by 3 percent.

The post (``python3 -m apposedpairs.checks.startup``) takes the supply current at the end of
each run as final and finds the last sample more than 1 percent from it. The settling time is
the time from the end of the ramp to the point, interpolated between samples, where the current
enters the band after that sample, and 0 when it enters before the ramp ends. settle_us is the
larger of the two ramps' settling times. The post refuses a run in the cases below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Run
     - Reason
   * - supply current below 10 uA at the end of the run
     - the bias never started
   * - current entering its band only in the later half of the hold, or outside it at the end
     - the current never settles within the run, so its last value is not final
   * - current never outside its band
     - the run did not start from an unpowered follower
   * - VDD not starting at zero, outside 45 to 55 percent of its final value halfway through
       the named ramp, or below 99.9 percent at its end
     - the ramp is not the one named
   * - more than 5000 timepoints in either transient
     - the step cap (section 10.4)
   * - missing or garbled waveform or step counts
     - garbled output

The project's tests also run the deck on a load that draws 30 uA per volt of a copy of VDD
lagging by 1 us. After the fast ramp that load settles into 1 percent in 2.303 us, and the post
reads it within 30 ns; after the slow ramp it reads 0.

10.3 Hand calculations
----------------------

At vcm the gain (105.4 dB at tt_27_3v3, the gain row) exceeds 60 dB by a factor k = 186, and
the amplifier can lose all of it before a row is missed, so each walk ends well past the edge of
saturation that bounds the usual swing and input range. The hand figures below use the DC
operating point of the follower at vcm at tt_27_3v3, which the project's tests simulate, and
compare the result with the figures of the datasheet page at that corner. The comparison is
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 30 16 12 28

   * - Row
     - Edge of saturation
     - Hand figure at 60 dB
     - Run
     - Test
   * - swing_high
     - VDD - VSD,sat(M8) = 3.107 V
     - 3.2865 V
     - 3.281 V
     - headroom to VDD 0.75 to 1.6 times the hand figure's
   * - swing_low
     - VDS,sat(M9) = 0.125 V
     - 0.0331 V
     - 0.0423 V
     - 0.75 to 1.6 times the hand figure
   * - icmr_high
     - VDD - VSD,sat(M1) - VSG(M3) = 1.808 V
     - 2.591 V
     - 2.503 V
     - headroom to VDD 0.8 to 1.25 times the hand figure's

Near VDD, M8 is deep in triode and acts as a resistor R8 = Vov8/(2 ID8). M9 then carries only
VSD/R8, so the gain of the second stage, gm9 R8, falls to VSD (gm/ID)9. From its value at vcm,
A2 = gm9/(gds8 + gds9) = 26.2, the stage loses k at VSD = A2/(k (gm/ID)9) = 26.2/(186 x
10.47 /V) = 13.5 mV, so the hand figure is 3.2865 V. The run leaves 19 mV, of which 4 mV is the
interpolation of section 10.1.

Near VSS, M9 is in triode and still carries the fixed current of M8, so its gate rises and, by
the square law, the gain of the stage falls to 2 (VDS/VDS,sat)^2. That reaches A2/k at
VDS = VDS,sat(M9) (A2/2k)^1/2 = 0.125 V x 0.265 = 33.1 mV. The run reads 42.3 mV (the 2.5 mV
walk 41.9 mV), since the square law overstates the triode gain of the 0.5 um device.

As INP rises, M1 enters triode and the tail current falls. M3 runs near weak inversion, where
gm3, and with it the gain, falls in proportion to its current, so the gain reaches 60 dB when the
tail current has fallen by k. The gate drive of M3 is then smaller by (ID/gm)3 ln k = 58.3 mV x
5.23 = 0.305 V, and, with the tail within millivolts of VDD, by its body shift of 0.285 V (its
threshold at vcm, 1.300 V, against that of M1 at zero body bias, 1.014 V). M1 needs only
VSD,sat(M1)/2k = 0.5 mV. The hand figure is 3.3 - 0.0005 - (1.299 - 0.285 - 0.305) = 2.591 V,
88 mV above the run, because (ID/gm)3 itself falls as M3 moves into weak inversion.

The bias core draws its current once VDD exceeds VGS(MB3) + VSG(MB1) plus the saturation
voltages of its cascodes, 1.08 + 1.03 + about 0.2 = 2.3 V at tt_27_3v3, which the fast ramp
passes at 7 us. The 3 us left are many times the core's settling time, and the run's current
was within 1.2 percent of final at 7 us. At the end of the ramp the current exceeds its final
value only by the part that follows VDD and dVDD/dt, and the dVDD/dt part stops with the ramp.
The estimate of settle_us is therefore 0, or a few tens of ns where the excess tops 1 percent.
The run read 0 at tt_27_3v3, where the excess is 0.9 percent, and 0.0313 us at ss_m40_3v6,
where it is 1.6 percent and falls to 0.9 percent 50 ns after the ramp.

10.4 Results and cost
---------------------

The worst figures of the sign-off run that the apposedpairs op-amp datasheet names in section 4
are listed below. Every stretch row of the three testbenches is met at all 19 corners on the
schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - tt_27_3v3
   * - swing_high
     - at least 2.6 V
     - 2.824 V
     - sf_125_3v0
     - 3.281 V
   * - swing_low
     - at most 0.3 V
     - 0.0842 V
     - ff_125_3v0
     - 0.0423 V
   * - icmr_high
     - at least 1.5 V
     - 1.969 V
     - sf_m40_3v0
     - 2.503 V
   * - startup
     - at most 10 us
     - 0.0313 us
     - ss_m40_3v6
     - 0 us

The cost of each testbench is listed in the following table. A run at tt_27_3v3 was timed
on one core of the shared machine with ``taskset -c 5 signoff sim signoff/opamp.toml BENCH
--corner tt_27_3v3 --schematic --samples 0``, and the 19 corners with the same command without
``--corner``, one testbench a core.

.. list-table::
   :header-rows: 1
   :widths: 14 46 20 20

   * - Testbench
     - Analyses
     - Run at tt_27_3v3
     - 19 corners
   * - swing
     - 23 AC analyses at tt_27_3v3, 16 to 28 over the corners
     - 14.4 s
     - 200 s
   * - icmr
     - 13 AC analyses at tt_27_3v3, 7 to 14 over the corners
     - 8.4 s
     - 109 s
   * - startup
     - two transients of 1249 and 1051 timepoints at tt_27_3v3
     - 3.2 s
     - 129 s

The startup post refuses a transient of more than 5000 timepoints. The largest counts over the
19 corners of the sign-off run were 1269 on the fast ramp (ff_125_3v0) and 2997 on the slow one
(sf_125_3v6). The gain walks run no transient, and each walk is bounded by the rails.
