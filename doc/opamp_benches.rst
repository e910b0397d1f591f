=================================
apposedpairs op-amp testbenches
=================================

1. Testbenches
==============

The op-amp is signed off by ``signoff run signoff/opamp.toml`` on its schematic, the committed
netlist of the sizing (``apposedpairs/sizing/opamp.spice``), until its layout is built. Every
testbench is a plain ngspice deck in ``benches`` that places the op-amp as a unity-gain follower
with ``cl`` = 2 pF on OUT and INP at ``vcm`` = 1.0 V, and runs at each of the 19 locked corners.
The dc and ac testbenches each have a post script that reads what the deck wrote and prints
the figures. It exits non-zero on a missing, repeated or garbled figure, so the run fails
rather than giving a value. The psrr deck measures its figures itself, and a measurement that
fails voids its run.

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

5. Common-mode rejection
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

The sign-off run named at the end of section 6 gave the following figures.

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

6. Noise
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
