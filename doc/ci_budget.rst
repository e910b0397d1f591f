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
``taskset -c 0,1`` on the commit that last changed this file, each step on its own (``make
tables``, ``make hand-model`` less the tables, ``make bias-corners`` less the tables, ``signoff
run signoff/primitives.toml``). The cost of a primitive bench run was measured with ``taskset -c
0 signoff sim signoff/primitives.toml BENCH --corner tt_27_3v3``, with and without ``--samples
2``, and includes the model load.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Step
     - Runs
     - Cost of a run
     - Time on 2 cores
   * - gm/ID tables
     - 36 (2 devices, 3 corners, 6 lengths)
     - about 7 s
     - 127 s
   * - hand model
     - 4 AC runs and 20 mismatch samples
     - about 3 s
     - 39 s
   * - bias corner report
     - 38 (19 corners, with and without R(T))
     - about 1 s
     - 17 s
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
   * - faults finger_shift and ring_open
     - 2 rebuilds of the layouts and 2 own checks
     -
     - within the sign-off
   * - sign-off of the primitives
     - the benches, DRC, LVS and extraction of 13 cells, the faults
     -
     - 150 s

3. Timed run
============

The whole ``.ci/run`` was timed on a fresh clone with an empty HOME under ``taskset -c 0,1``
on the commit "Pending: signoff prints no progress within its bench check". The commits
after it up to the one that last changed this file add four tests of the gm/ID table rebuild
rules and this text, and change no code or bench. It installed nothing new, ran 1040
tests (3 more are expected to fail and did) and the hand-model comparison, built the tables,
the sizing and the bias corner report, ran the centroid check on every pair, array and mirror
and on the matched MiM pair and the guard-ring check on every pair, array and mirror, and
signed off ``signoff/primitives.toml`` whole in 5 min 55 s. The sign-off's bench check took
128 s of it. That is 15 percent of the 40 minutes. The op-amp's estimate in the architecture
(about 11 decks at 19 corners, 40 samples and about 6 fault reruns) is counted here when its
benches exist.
