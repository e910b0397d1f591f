===========================
apposedpairs CI time budget
===========================

1. Budget
=========

CI must end within 60 minutes on a machine of 2 cores. A third of that, 20 minutes, is held
back for the brown-out monitor, so the op-amp and the primitives share 40 minutes. The budget
is counted as the number of ngspice runs times the measured cost of one run on one core, plus
DRC, LVS and extraction for every layout and for every layout copy that a fault makes.

2. Primitive library
====================

The runs of ``signoff/primitives.toml`` are counted in the following table. The cost of a run
was measured with ``taskset -c 0 signoff sim signoff/primitives.toml BENCH --corner
tt_27_3v3``, with and without ``--samples 2``, on the commit that adds this file; it includes
the model load.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 20 22

   * - Bench
     - Corners
     - Samples
     - Cost of a run
     - Core time
   * - pair_offset
     - 19
     - 40
     - about 2.6 s
     - about 153 s
   * - mos_dc
     - 19
     - none
     - about 0.8 s
     - about 15 s
   * - DRC, LVS, extraction
     - 6 cells
     -
     -
     - about 12 s

The count gives about 180 core seconds, or about 90 s on 2 cores. No fault is planted yet.

3. Timed run
============

The whole ``.ci/run`` was timed on a fresh clone with an empty HOME under ``taskset -c 0,1``
on the commit that adds this file. The run installed nothing new, ran 161 tests and signed off
``signoff/primitives.toml`` whole, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Step
     - Time
   * - whole ``.ci/run``
     - 1 min 36 s
   * - spec check of ``signoff/primitives.toml``
     - 91 s
   * - DRC, LVS and extraction of six cells
     - 12 s

The primitives take about 3 percent of the 40 minutes. The op-amp's estimate in the
architecture (about 11 decks at 19 corners, 40 samples and about 6 fault reruns) is counted
here when its benches exist.
