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

5. Swing, input range and power-up
==================================

5.1 Gain walks
--------------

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
with OUT at 2.28 V, so a point whose supply current lies outside 10 uA to 1 mA is solved once
more, with spice3 gmin stepping in ten steps and ngspice's source stepping after it. In the
sign-off run of section 5.4 this happened twice, both at ff_125_3v6, where spice3 gmin stepping
failed and source stepping found the working point.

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

5.2 Power-up settling
---------------------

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
     - the step cap (section 5.4)
   * - missing or garbled waveform or step counts
     - garbled output

The project's tests also run the deck on a load that draws 30 uA per volt of a copy of VDD
lagging by 1 us. After the fast ramp that load settles into 1 percent in 2.303 us, and the post
reads it within 30 ns; after the slow ramp it reads 0.

5.3 Hand calculations
---------------------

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
interpolation of section 5.1.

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

5.4 Results and cost
--------------------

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
