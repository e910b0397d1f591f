===========================
apposedpairs CI time budget
===========================

1. Budget
=========

CI must end within 60 minutes on a machine of 2 cores. A third of that, 20 minutes, is held
back for the brown-out monitor, so the op-amp and the primitives share 40 minutes. The budget
is counted as the number of ngspice runs times the measured cost of one run, plus DRC, LVS and
extraction for every layout and for every layout copy that a fault makes.

2. Counted runs
===============

The runs of one CI pass are counted in the following table. The times were measured under
``taskset -c 0,1``, each step on its own: ``make tables`` from an empty ``build``, then ``make
hand-model``, ``make bias-corners`` and ``make allowance`` with the tables in place, which
includes the sizing, on the commit "Tests of the pair zero, the fold body term and the new table
columns; docs of the resize, the allowance check and finding 18", whose sizing and benches no
later commit changes, and ``signoff run signoff/primitives.toml`` within the ``.ci/run`` of
section 4. The cost of a primitive bench run was measured
with ``taskset -c 0 signoff sim signoff/primitives.toml BENCH --corner tt_27_3v3``, with and
without ``--samples 2``, and includes the model load. The cost of an op-amp bench run was
measured the same way with ``signoff sim signoff/opamp.toml BENCH --corner tt_27_3v3 --samples
0``, and that of the probe check with ``make probe``, each on one core (``taskset -c 4``) while
another run held cores 0 and 1. The costs of the eight benches added with the stretch rows
(cmrr to startup) were measured the same way with ``--corner tt_27_3v3 --schematic`` on one
core while other runs shared the machine, and those of swing and icmr also over all 19 corners,
because their walks take more points at some corners than at tt_27_3v3.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Step
     - Runs
     - Cost of a run
     - Time on 2 cores
   * - gm/ID tables
     - 36 (2 devices, 3 corners, 6 lengths)
     - about 4 s
     - 76 s
   * - hand model
     - 6 AC runs (the loop, the wired loop and the second pole at 2 corners) and 80
       mismatch samples
     - about 3 s
     - 128 s
   * - bias corner report
     - 38 (19 corners, with and without R(T))
     - about 1.5 s
     - 33 s
   * - allowance check
     - 38 (19 corners, schematic and wired)
     - about 2.5 s
     - 48 s
   * - pair_offset bench
     - 19 corners and 40 samples
     - about 2.6 s
     - within the sign-off
   * - mos_dc bench
     - 19 corners
     - about 0.8 s
     - within the sign-off
   * - mirror_ratio bench
     - 19 corners and 40 samples
     - about 1 s
     - within the sign-off
   * - passives bench
     - 19 corners
     - about 1 s
     - within the sign-off
   * - pair drain balance
     - 2 readings of the extracted netlists
     -
     - within the sign-off
   * - routed_coupling and routed_pairs benches
     - 19 readings each of the extracted netlist of routed_bias, one a corner
     -
     - within the sign-off
   * - faults finger_shift, ring_open, mcon_right and shield_removed
     - 4 rebuilds of the layouts, 3 own checks, and the extraction of the rebuilt routed_bias
       with its coupling row
     -
     - within the sign-off
   * - sign-off of the primitives
     - the benches, DRC, LVS and extraction of 14 cells, the faults
     -
     - 121 s
   * - probe check
     - 2 AC runs at tt_27_3v3 (the ac deck and the L/C deck with its replica)
     - 6.6 s for both
     - within the run
   * - op-amp dc bench
     - 19 corners and 40 samples, each two transients (the 10 us and the 10 ms ramp)
     - about 3.8 s
     - within the sign-off
   * - op-amp ac bench
     - 19 corners, each two AC analyses
     - about 2.8 s
     - within the sign-off
   * - op-amp psrr bench
     - 19 corners, each two AC analyses
     - about 1.8 s
     - within the sign-off
   * - op-amp cmrr bench
     - 19 corners, each two AC analyses
     - about 1.1 s
     - within the sign-off
   * - op-amp noise bench
     - 19 corners, each one noise analysis
     - about 0.9 s
     - within the sign-off
   * - op-amp tran bench
     - 19 corners, each one transient
     - about 3.9 s
     - within the sign-off
   * - op-amp loadstep bench
     - 19 corners, each one transient
     - about 3.3 s
     - within the sign-off
   * - op-amp aggressor bench
     - 19 corners, each one transient with the 32 inverters
     - about 2.5 s
     - within the sign-off
   * - op-amp swing bench
     - 19 corners, each about 20 to 25 operating points and AC analyses
     - about 14 s (200 s of one core over the 19 corners)
     - within the sign-off
   * - op-amp icmr bench
     - 19 corners, each about 10 to 15 operating points and AC analyses
     - about 8.4 s (109 s of one core over the 19 corners)
     - within the sign-off
   * - op-amp startup bench
     - 19 corners, each two transients (the 10 us and the 10 ms ramp)
     - about 3.2 s
     - within the sign-off
   * - op-amp faults
     - 5 faults, each one row at 19 corners (2 of them on the dc bench), and a clean run of
       those rows
     -
     - 180 s
   * - sign-off of the op-amp
     - the eleven benches and the five faults
     -
     - 739 s
   * - datasheet page
     - a reading of the op-amp's sign-off run
     -
     - under 1 s

3. Step counts
==============

Every transient of the op-amp's testbenches is followed by ngspice's count of its timepoints
(``rusage tranpoints``), and the testbench's post refuses a run over its cap, so a transient
that slows down fails rather than stretching CI. The counts are listed below, the most over
the 19 corners (and, for dc, the 40 mismatch samples) in the sign-off run that the
apposedpairs op-amp datasheet names in section 4. The count of a transient after a reset is
its own, and tran, loadstep and aggressor run one transient each.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Testbench
     - Transient
     - Most timepoints
     - Cap
   * - dc
     - 10 us ramp and 100 us hold
     - 2240 (ff_125_3v0_rchigh)
     - 6000
   * - dc
     - 10 ms ramp and 100 us hold
     - 3716 (sf_125_3v0)
     - 6000
   * - startup
     - 10 us ramp and 50 us hold
     - 1269 (ff_125_3v0)
     - 5000
   * - startup
     - 10 ms ramp and 0.2 ms hold
     - 2997 (sf_125_3v6)
     - 5000
   * - tran
     - two 0.5 V edges over 2.1 us
     - 2120 (every corner)
     - 4000
   * - loadstep
     - two 20 uA edges over 2.1 us
     - 2120 (every corner)
     - 4000
   * - aggressor
     - 60 ns of the bank at 50 MHz
     - 645 (ff_m40_3v6)
     - 1200

4. Timed run
============

The whole ``.ci/run`` was timed on a fresh clone with an empty HOME under ``taskset -c 0,1`` on
the commit "Datasheet page from the sign-off run with the gain walks' retries; README: the
eleven testbenches", while other runs held the remaining cores. The run installed nothing new,
ran 2363 tests (2 more are expected to fail and did) and the hand-model comparison, built the
tables, the sizing, the bias corner report, the allowance check and the probe check, ran the
centroid and guard-ring checks, signed off ``signoff/opamp.toml`` on the schematic with its
eleven benches, the 40-sample Monte Carlo and the five faults, signed off
``signoff/primitives.toml`` whole with its four faults, and compared the datasheet page, in
19 min 7 s (1147 s). The op-amp's sign-off took 739 s of it, 559 s in its bench check and
180 s in its faults, and the primitives' sign-off 121 s in its checks. That is 48 percent of
the 40 minutes.

The earlier runs are kept for comparison. On the commit "Datasheet test: the make target read
without the flags of a calling make", with the dc, ac and psrr benches only, the run took
12 min 7 s (727 s), of which the op-amp's sign-off took 365 s (193 s in its bench check and
172 s in its faults) and the primitives' 110 s. Before the op-amp's benches, on the commit
"Docs: coupling of the bias lines on three commits, the router's cost with shields at every
node, the repair's findings in the design review, README on the shields and the new row and
fault", it took 6 min 40 s. The eight benches of the stretch rows added 366 s to the op-amp's
bench check, of which swing and icmr, with their operating points solved afresh, are about
half by the costs of section 2. The op-amp's layout, its extraction and the rerun of every
bench on the extracted netlist are still to come, and the router itself adds little: its test
cell routes in under a second (apposedpairs routing, section 5), and the op-amp's 40 or so
nets are predicted to take about 8 s.
