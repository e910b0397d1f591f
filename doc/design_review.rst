==========================
apposedpairs design review
==========================

1. Scope
========

This table follows every finding of the design review of the plan (architecture and
specification), every case of the second review of the plan, and the findings of the review of
the monitor plan, of the sized schematic, of the repairs, of the op-amp's sign-off on its
schematic and of its stretch testbenches and studies. For each it gives the failing case in short, its severity, the fix, and the test or
run that covers it. A finding whose part is not built yet names the row of ``signoff/pending``
that holds it open. Runs named here are ``signoff run signoff/primitives.toml``, ``signoff sim
signoff/primitives.toml pair_offset --samples 40``, ``make hand-model`` and ``python3 -m
apposedpairs.sizing.bias_corners`` on the commit that last changed this table, and the
op-amp's sign-off run named in section 8.

2. First review
===============

The findings of the first review are listed below in its order.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A phase margin of 40 to 46 degrees at tt and about 44 degrees at ff_125_3v6, from a p2
       that leaves out C1 and a mirror pole enlarged for offset.
     - high
     - Rc placed for a left-half-plane zero on p2, the full p2 expression, the fold and mirror
       poles in the macro model, and non-dominant losses held to 30 degrees at tt_27_3v3 and
       ff_125_3v6.
     - The sizing holds the non-dominant loss to 8.9 deg at tt_27_3v3 and 24.0 deg at
       ff_125_3v6 (size table), and ``make hand-model`` compares the PM with ngspice at both
       corners (74.1 and 64.2 deg). Row pm is met on the schematic at every corner, least
       77.6 deg at ff_125_3v0 (the sign-off run of section 8). The layout is not built yet:
       ``opamp:spec:pm``.
   * - 2
     - The constant-gm core grows 2.0 to 2.4 times at ff and 125 C, taking a 245 uA plan to
       500 to 580 uA.
     - high
     - About 190 uA nominal, a branch table, a cascoded core.
     - The sizing holds 97.8 uA nominal; the bias corner report gives at most 152.6 uA as
       modeled and 202.1 uA with R(T) at ff_125_3v6. Row iq is met on the schematic at every
       corner, at most 156.1 uA at ff_125_3v6 (the sign-off run of section 8). The layout is
       not built yet: ``opamp:spec:iq``.
   * - 3
     - ngspice applies no temperature coefficient to res_xhigh_po, so the simulated Rbias
       is 1.28 times the real one at 125 C.
     - high
     - Sizing applies R(T) from the kit's tc1 and tc2; a resistor study reruns the hot and
       cold corners with the coefficients applied.
     - The sizing's resistor model gives R(T), compared with a hand calculation at
       -40 and 125 C in its tests; the sizing and the bias corner report apply it to the
       supply current. The resistor study (``make resistor-study``, outside CI) reruns every
       testbench at the 18 hot and cold corners with Rc and Rbias as plain resistors carrying
       the kit's coefficients, and its tests compare R(T) of Rbias at ss_125_3v0 with
       ngspice's plain resistor. With R(T) the supply current reaches 202.4 uA at ff_125_3v6
       and the phase margin falls to 74.6 deg at ff_125_3v0. Every binding row is met, and
       the stretch row slew is missed at the six -40 C corners where R(T) lowers the core
       current: ``apposedpairs:study:resistor_tc:slew`` (apposedpairs op-amp resistor study).
   * - 4
     - A bias core without start-up stays at 0.4 nA from a 10 us ramp and still meets the iq
       row.
     - high
     - The dc bench powers up from zero; the startup_removed fault must fail offset_sys.
     - The startup_removed fault of ``signoff/opamp.toml``, which CI runs: without the
       start-up the core stays off after both ramps at all 19 corners, the supply current
       reads under 0.006 uA and meets iq, and offset_sys fails with -999.7 mV at fs_125_3v6
       (the sign-off run of section 8).
   * - 5
     - The folding sinks and the mirror load add as much offset as the pair, giving 3.4 mV
       sigma with small M7 and M4.
     - high
     - A 2.2 mV budget split by area over the pair, M7 and M4.
     - The pair's share is built: row ``pair_large_offset_sigma`` measured 1.18 mV over 40
       samples for the 192 um2 pair against 1.23 mV from the kit's 17 mV um, and row
       ``pair_small_offset_sigma`` 4.23 mV against 4.25 mV for the 16 um2 pair. The sizing
       splits 1.87 mV over the pair, the sinks and the mirror load, and ``make hand-model``
       measured 1.98 mV over 80 samples of the sized schematic. Row offset_sigma reads
       2.06 mV over its 40 samples against the sizing's estimate of 1.87 mV (the sign-off run
       of section 8). The layout is not built yet: ``opamp:spec:offset_sigma``.
   * - 6
     - A wrapped phase reads a loop with a margin of -13 degrees as 347 degrees.
     - medium
     - pm_deg from the continuous phase from 1 Hz; the run fails on a wrong 1 Hz phase or a
       second 0 dB crossing.
     - The ac testbench's reader refuses a phase more than 5 deg from zero at 1 Hz, a phase
       step over 90 deg between points and a second crossing. Its tests read the synthetic
       loop of -12.65 deg margin as negative within 0.2 deg and refuse it wrapped, where it
       would read 347 deg. In the sign-off run of section 8 the phase at 1 Hz lies within
       1.33 deg of zero at every corner.
   * - 7
     - Shorting the PMOS source bias to VDD turns M1 and M8 off, so PSRR reads high and the
       fault survives.
     - medium
     - The bias_short fault shorts the M7 sink bias to VDD.
     - The bias_short_vdd fault of ``signoff/opamp.toml``, which CI runs, joins vbn to VDD,
       and psrr_10k fails with 0.00 to 2.18 dB over the 19 corners (the sign-off run of
       section 8).
   * - 8
     - In a full ABBA array a one-pitch move lands on a neighbour's gate and shorts INP to INN.
     - medium
     - The fault moves an A unit to another legal slot; the check's tolerance is below that
       shift.
     - The finger_shift fault of ``signoff/primitives.toml`` swaps the first A unit of the
       192 um2 pair with its B neighbour. The patched layout stays DRC and LVS clean (run on a
       patched copy with ``signoff run signoff/primitives.toml --only drc,lvs``), and the
       centroid check fails with an offset of 1.14 um against its tolerance of 0.071 um, which
       is half a pitch over the 16 fingers a side. The ring_open fault cuts a gap in the
       pair's ring and the guard-ring check fails. In CI (``make checks``) the centroid check
       runs on every built pair, array and mirror and on the matched MiM pair, and the
       guard-ring check on every pair, array and mirror.
   * - 9
     - A wildcard pending row such as ``primitives:spec:*`` hides a met row that regresses.
     - medium
     - Each open item is named.
     - ``signoff/pending`` holds no ``*`` in an item; the locked ``opamp:*`` and
       ``monitor:*`` are narrowed to named checks, and ``primitives:spec:*`` is removed
       because every primitive row is met (read at each change of the list).
   * - 10
     - A class-A output cannot meet a 100 uA load step.
     - medium
     - The stretch row uses a 20 uA step.
     - The loadstep testbench, in the sign-off run of section 9, applies and removes 20 uA in
       1 ns at every corner. The larger excursion is at most 26.66 mV (ff_125_3v0_rchigh)
       against 50 mV, and recovery to 1 mV takes at most 67.9 ns (ss_m40_3v0) against
       500 ns. Removing the load is the worse edge at every corner.
   * - 11
     - The CI time was guessed.
     - medium
     - A counted budget, timed on two cores.
     - The CI time budget, from the timed ``.ci/run`` of the commit that last changed it.
   * - 12
     - The reference report's gm1 of 955.04 uS does not follow from 2 pi 90 MHz 1.6 pF.
     - note
     - The recomputed figures are compared, never gated.
     - The reference study recomputes the report's figures (904.8 uS from
       2 pi 90 MHz 1.6 pF; 955.04 uS is 2 pi 95 MHz 1.6 pF).

3. Second review
================

The second review found two cases by reading the plan. Neither part is built yet, so each rule
is written into the reason of the pending row of the part that must meet it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Rule for the part
     - Status
   * - 1
     - At ff, 125 C and low res the simulated Rbias is 1.28 times the real one. The core
       current follows 1/R squared, so a budget of 460 uA becomes about 750 uA in silicon
       while the iq row passes.
     - high
     - The sizing must hold iq within 500 uA with R(T) from the kit's coefficients applied at
       every corner, before layout (about 125 uA nominal, or a second-stage bias that does
       not follow 1/R squared).
     - Fixed in the sizing: the core's devices run in weak inversion, so its current follows
       1/R, and the nominal total is 97.8 uA. The sizing stops when the current with R(T)
       exceeds 500 uA, and the bias corner report gives at most 202.1 uA with R(T) at every
       locked corner.
   * - 2
     - A 10 us ramp couples 0.33 uA per pF and can start the bias by itself; a 10 ms ramp
       couples 0.33 nA per pF, which leakage absorbs, so a capacitively coupled start-up can
       leave the op-amp dead.
     - high
     - The start-up must conduct at a static VDD until the core runs. The dc bench powers up
       from a 10 us and from a 10 ms ramp and reports the offset of larger magnitude.
     - The sized start-up conducts at a static VDD: a pull-up (MS3) holds the start-up node
       high until the core's current (MS2) pulls it low. The dc bench powers up from both
       ramps and reports the offset of larger magnitude. Both ramps start the core at every
       corner and sample of the sign-off run of section 8, and without the start-up neither
       does. The layout is not built yet: ``opamp:spec:offset_sys``.

4. Review of the monitor plan and the sized schematic
=====================================================

The review of the monitor's plan, the router's proof cell and the changed benches found the
cases below, and a run of the sized schematic with wiring capacitance found the last. The
monitor's rows are now in the locked specification. No part that they name is built yet, so
each is held by the named rows of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - A trip of 2.90 V at a 3.0 V corner puts the release at 3.005 V, above the supply.
     - high
     - The falling trip is set to 2.55 V (2.40 to 2.70 V), so the highest release with three
       sigma and the rail's sag stays below about 2.95 V.
     - Not built yet: ``monitor:spec:release_slow``, ``monitor:spec:bor_chatter``.
   * - 14
     - At low supply or after a deep dip the delay capacitor can be full before the
       comparator decides, so POR_N rises at once.
     - high
     - The discharge switch is on unless the comparator releases it, the charge current flows
       only after release, and BOR gates POR_N low.
     - Not built yet: ``monitor:spec:low_supply_hold``, ``monitor:spec:deep_rerelease``,
       ``monitor:spec:deep_redelay``.
   * - 15
     - No binding row watched POR_N in a brown-out, so a monitor whose discharge never sees
       BOR passed every row.
     - high
     - reset_on_dip, rerelease and redelay are binding, and the discharge_open fault must
       fail redelay.
     - Not built yet: ``monitor:spec:reset_on_dip``, ``monitor:spec:rerelease``,
       ``monitor:spec:redelay``, ``apposedpairs:fault:discharge_open``.
   * - 16
     - Removing the filter or shorting the hysteresis changed no row named for it.
     - medium
     - The filter gets its own rows, the threshold sweep carries a 20 kHz ripple below the
       filter's corner, and the aggressor's bank must disturb the rail by 20 mV.
     - Not built yet: ``monitor:spec:filter_1m``, ``monitor:spec:glitch``,
       ``monitor:spec:aggressor_active``, ``apposedpairs:fault:filter_removed``,
       ``apposedpairs:fault:hysteresis_shorted``.
   * - 17
     - The monitor's benches would take about 33 minutes of CI on two cores.
     - medium
     - The aggressor runs at the ten 3.0 V corners for 3 us, and the Monte Carlo uses a sweep
       without ripple; each step count goes into the CI time budget first.
     - Not built yet: ``apposedpairs:monitor:benches``.
   * - 18
     - With wiring capacitance on every internal node, the sized op-amp reads 54.9 degrees of
       phase margin at ff_125_3v0 and ff_125_3v6, and 51.8 degrees with R(T) as well.
     - high
     - The op-amp is resized to at least 60 degrees and 17 MHz at every corner with the
       wiring allowance and R(T) before the layout is drawn.
     - The allowance check, ``make allowance``, which CI runs: with the allowance and R(T)
       the least phase margin is 67.69 degrees (ff_125_3v6) and the least UGB 19.44 MHz
       (ss_m40_3v0) over the 19 corners (allowance report). The extracted layout is not built
       yet: ``opamp:spec:pm``, ``apposedpairs:layout:opamp``.

5. Findings of the sizing and the primitives
============================================

The sizing and the primitives found the cases below by simulation of the sized schematic and
by the own layout checks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - ngspice can settle the operating point where the res_xhigh_po body model has a negative
       resistance, with Rbias's node hundreds of volts below VSS, the core dead and the
       start-up on. The AC benches then read nonsense at some corners.
     - high
     - Every deck runs with ``.option method=gear rshunt=1e12``, and a reverse-biased NMOS
       drain (MB17) sits on the Rbias node.
     - ``make hand-model`` and the bias corner report at all 19 corners.
   * - 2
     - The 4x core device with its bulk at VDD sees a body effect that the gm/ID tables lack,
       so the core ran well below the sized current.
     - medium
     - The 4x device sits in its own n-well tied to its source.
     - ``make hand-model`` (IB within 1 percent).
   * - 3
     - A device multiplier on one kit instance draws one mismatch sample for all its fingers,
       so a Monte Carlo run reads the offset of a single finger's area.
     - medium
     - The schematic repeats one instance a finger.
     - ``make hand-model`` (offset sigma over 20 samples).
   * - 4
     - A matched pair of devices in one row with an odd number of two-finger units a device
       cannot be common-centroid: the first sink array (five units a device) read 3.3 um of
       centroid offset.
     - medium
     - Matched arrays hold an even number of units a device; the sink array test instance now
       has four. The sizing gives M7 11 fingers, which the op-amp layout must round to a
       multiple of four.
     - ``make checks`` on the sink array; the op-amp layout is not built yet:
       ``apposedpairs:layout:opamp``.

6. Findings of the input repairs
================================

The project's own tools were fed bad input on a clean clone: empty and shortened cell tables,
sizes in the wrong unit, cut and garbled gm/ID tables, corners outside the devices' rating,
open gates and garbled files. Each case that passed became a test in the project's suite. The
own checks still miss the cases below, each written as a test that is expected to fail and is
counted as such by pytest.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Case that still passes
     - Test
   * - 1
     - A gm/ID table value ten times too large in ``gm_gds`` over the whole sweeps of the
       short pfet (L = 0.5 um, Early voltage below 15 V/um), because the column's window reaches
       gm_id times 150 V/um of L and a sweep scaled whole keeps its shape. A current density or
       body factor too small, and a single value doubled or halved, are refused since the repair
       of section 7.
     - ``test_short_pfet_gain_ten_times_too_large`` in the gm/ID tests.

7. Findings of the router, array and input repair
=================================================

The router's test cell, the arrays and the project's inputs were read again before the op-amp
layout, and ten cases were found. Each is listed below with its fix and the run or test that
covers it. The runs are ``signoff run signoff/primitives.toml`` on the commits named, and the
figures of the extracted netlists are given in apposedpairs routing, sections 4 and 6.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The shields covered the bias line's wires but not its via stacks, and left the outer
       corner of each bend open.
     - medium
     - Every node of a bias line is shielded on its own layer, diagonals included, and the
       search only takes nodes whose shield nodes are free. ``finish()`` refuses a drawing in
       which any net but the shield supply lies beside a bias line.
     - The router tests count those nodes on a line with a bend and a layer change, on a met1
       to met3 stack, on a via alone, on n and p lines in both orders and on routed_bias (0 in
       each), and a shield node given to another net fails. Sign-off on 42e3619 is clean and
       shield_removed is caught.
   * - 2
     - The extracted coupling of each bias line to the other nets was not recorded.
     - low
     - The figures before and after are recorded.
     - Runs on c7adb6a, 97ebce8 and 42e3619 (apposedpairs routing, section 4).
   * - 3
     - In the NMOS sink array the output drain track ran beside the diode's drain track, and
       extraction read 1.86 fF from OUT_S to NB_S. The PMOS mirror read 2.38 fF from PG_S to
       NB_S.
     - medium
     - The diode's drains join the gate strap above the row, a source track runs between the
       row and the output tracks, and each drain strip is contacted once.
     - The row routed_sink_coupling (at most 0.186 fF) reads 0.146 fF on 42e3619, and the
       mirror's figure is 0.160 fF. The mirror and sink rows read the same figures as before.
   * - 4
     - The guard-ring generator with the right side's mcon row left out passed sign-off and the
       own checks.
     - medium
     - The ring check requires the licon and mcon rows along every side of every ring at the
       rule pitch, and names the cell, the ring, the side and the row.
     - The mcon_right fault (a patch in the faults folder) fails the check in its tests, and
       sign-off on 42e3619 catches it among its four faults.
   * - 5
     - The router took a pin at NaN or given as text, raised a bare KeyError for the length of
       an unknown net, and routed a bias net of one pin or only a via with no shield.
     - low
     - Each is refused with a message naming the net. A bias net needs two terminals, and a
       via alone is shielded.
     - Router tests on the cases in ``tests/cases/router_inputs.toml``.
   * - 6
     - The wiring allowance took "60f", a missing node and negative values, or refused them
       without naming the node.
     - low
     - The allowance is checked once, before any use, by the rules of the allowance check.
     - Sizing and allowance tests on the wiring cases in ``tests/cases``.
   * - 7
     - Corners at -100, 150 and 200 C were taken.
     - low
     - Corner temperatures are bounded to -40 to 125 C in the technology module, because the
       kit's models give no range.
     - Corner tests just inside and just outside each bound.
   * - 8
     - R(T) took 300 and 1000 C, the model took a 0.2 um resistor, and the sizing gave 0.5 um,
       below xres.l_min.
     - low
     - Both bounds come from the technology module.
     - Resistor and sizing tests at each bound.
   * - 9
     - A current density or body factor too small by any factor, and one value doubled inside
       its window, passed the table reader.
     - medium
     - ``id_w`` and ``gmb_gm`` have floors from the device physics (a fifth of the ideal
       current at the highest threshold, a quarter of the body factor), and every value is
       judged against the line its neighbours along VGS draw (within a factor of 1.4).
     - The gm/ID tests; the real tables lie within a factor of 1.0073 of that line. The short
       pfet's gain too large stays a listed miss (section 6).
   * - 10
     - The router benchmark imported the test cell, and the drawn resistor array imported the
       sizing.
     - low
     - The benchmark moved beside the blocks, and the array's value moved to the sizing.
     - The layer test of the package.

8. Findings of the op-amp sign-off on its schematic
===================================================

The testbenches of the op-amp found the two cases below. The run is ``signoff run
signoff/opamp.toml`` within the timed CI run on the commit "Datasheet test: the make target
read without the flags of a calling make" (apposedpairs CI time budget, section 4). It meets
every binding row on the schematic at all 19 corners, with offset_sigma 2.06 mV over 40
samples, and catches the five faults. The testbenches, the probe check and the faults are
described in apposedpairs op-amp testbenches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The power-up ramps left the Rc-Cc node at about 620 V, where the res_xhigh_po body
       model's resistance is negative, with OUT at VDD, in 4 of the 80 ramps of the offset
       Monte Carlo and after the 10 us ramp at fs_m40_3v6. Offset_sigma read 699 mV and
       offset_sys 2600 mV.
     - high
     - A PMOS drain junction to VDD on the Rc-Cc node (MC2) and on the Rbias node (MB18),
       beside the NMOS junctions to VSS.
     - No ramp of the sign-off run stays there. The sizing tests hold a junction to each rail
       on both nodes. Apposedpairs op-amp sizing, section 4.
   * - 2
     - Broken by a large L and C, the loop read a UGB 6.6 percent and a phase margin
       2.76 degrees above the double-injection probe at tt_27_3v3, past the 5 percent and
       2 degrees that the comparison allows, because OUT no longer carried INN's input current.
     - medium
     - The L/C deck loads OUT with the INN input of a replica op-amp broken the same way.
     - ``make probe``, which CI runs: the probe is within 0.154 percent in UGB and 0.07 degrees
       in phase margin of the L/C break with the replica (apposedpairs op-amp testbenches,
       section 2).

9. Findings of the stretch testbenches and the studies
======================================================

The testbenches of the stretch rows, the crossing study and the resistor study found the cases
below. The testbenches run in ``signoff run signoff/opamp.toml`` at all 19 corners, and their
figures here are those of the sign-off run that the apposedpairs op-amp datasheet names in its
section 4 by its inputs. The studies run outside CI (``make crossings`` and ``make resistor-study``). Their methods and
figures are in apposedpairs op-amp testbenches, apposedpairs op-amp crossing study and
apposedpairs op-amp resistor study.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The slew rate misses 10 V/us at the cold corners, 7.55 V/us at ss_m40_3v0. It is the
       tail current over Cc, 2 gm3/Cc over the pair's gm/ID of about 17, and at ss_m40_3v0 the
       tail carries 11.15 uA into Cc at its high corner, 1.426 pF. The crossing study misses it
       at seven corners of high res and cap, least 7.28 V/us, and with R(T) it falls to
       6.28 V/us.
     - medium (stretch row)
     - Not made. About 1.4 times the tail current at the cold corners is needed, which is a
       change of the sizing (a lower gm/ID of the pair at the same area) that moves every
       figure of it.
     - The tran testbench, whose hand slew rate agrees with the run within 4.3 percent at
       ss_m40_3v0. Open: ``apposedpairs:bench:corner_sweep:slew``,
       ``apposedpairs:study:crossings:slew`` and ``apposedpairs:study:resistor_tc:slew``.
   * - 2
     - The gain walks of the swing and icmr testbenches solve each operating point afresh, and
       some solutions lie where the Rc body model's resistance is negative, with cm tens of
       volts outside the rails. One at ff_m40_3v0_rchigh drew 24 uA, inside the supply window
       of the post, and read -345 dB, which put the crossing 61 mV low.
     - medium
     - A point with its supply current outside 10 uA to 1 mA or its gain below -40 dB is solved
       again, first with Newton's iteration ahead of gmin stepping, and the post refuses such a
       point if it remains.
     - The gain-walk tests refuse the false point of ff_m40_3v0_rchigh and accept one at
       -40 dB. Apposedpairs op-amp testbenches, section 10.1.
   * - 3
     - The trapezoidal rule rang by about 1 percent of the supply current from step to step on
       the power-up ramps, which is the whole band of the startup row.
     - medium
     - The startup testbench integrates by Gear's method with the sizing's 1 Tohm shunt.
     - Apposedpairs op-amp testbenches, section 10.2.
   * - 4
     - The kit gives a short fully-on nfet_g5v0d10v5 negative thermal noise (0.42/0.5 um reads
       -9e-18 V^2/Hz), so the noise analysis reads low or nan with such a switch.
     - medium
     - The op-amp's only fully-on nfet is the start-up sense device MS2, whose 8 um channel
       reads positive at every corner. The noise post refuses any negative contribution.
     - The noise tests run a fully-on 0.42/0.5 um nfet and the post refuses it. Apposedpairs
       op-amp testbenches, section 9.
   * - 5
     - A divider of the input pair's gate capacitance against CL accounts for only about half
       of the aggressor's disturbance at OUT (2.45 mV against 4.56 mV at tt_27_3v3).
     - note
     - The rail ripple itself agrees with its hand figure within 6.3 percent.
     - A listed miss of the aggressor tests (the output's hand divider against the
       datasheet). Apposedpairs op-amp testbenches, section 7.2.
