==========================
apposedpairs op-amp sizing
==========================

1. Design
=========

The op-amp is a PMOS-input folded cascode with a PMOS cascode mirror load, an NMOS
common-source second stage and Miller compensation through a nulling resistor Rc, biased by a
cascoded constant-gm core with m = 4, two magic batteries for the cascode gates and a static
start-up. Every size comes from ``python3 -m apposedpairs.sizing.opamp``, which reads the gm/ID
tables built by ``make tables`` and writes the size table and the schematic netlist. Both are
committed as ``apposedpairs/sizing/opamp.sizes.toml`` and ``apposedpairs/sizing/opamp.spice``,
and ``make views`` fails when they differ from the ones just built.

The decisions that set the sizes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Decision
     - Reason
   * - ID3 = 8 uA, pair of 16 fingers of 6/2 um a side (192 um2)
     - the pair's share of the offset budget; a high gm3 lowers the share of the sinks and
       the mirror
   * - ID7 = 2 ID3 and ID4 = ID3, where the reference report takes 2.5 ID3 and 1.5 ID3
     - the mirror load's offset share falls with gm4, and its pole stays above twice the UGB
   * - M4 at gm/ID 3.5, L = 3 um
     - low gm4 for a given area, so the mirror pole and the offset share are both held
   * - core devices at the pair's type, length and current density (3 and 12 fingers of
       6/2 um at IB = 1.5 uA)
     - gm3 follows 1/Rbias, so the UGB follows 1/(Rbias Cc)
   * - the 4x core device in its own n-well, bulk tied to its source
     - no body effect, so the constant-gm relation of the tables holds (IB within 1 percent)
   * - M9 at L = 0.5 um, gm/ID 11
     - small C1 keeps p3 far out; the stage keeps its gain at the hot corners
   * - Rc from the zero on the full p2 at ff_125_3v6, drawn for the low res corner
     - the zero lies on p2 where the UGB is highest and below it elsewhere, where it adds
       phase
   * - UGB of 25 MHz at tt_27_3v3, Cc of four 10 x 10 um MiM units
     - at least 18 MHz at the slowest corner
   * - magic batteries as on page 6 of the reference report, with k = 6 (NMOS) and k = 5
       (PMOS): the upper device copies the cascode, the lower one has 2/k of the W/L of the
       device under the cascode
     - the sinks keep at least 0.28 V and the mirror load at least 0.40 V at every corner (bias
       corner report)

2. Budgets
==========

The budgets are computed by the sizing from the tables and printed in the size table. The
supply current at ss_m40_3v0 and ff_125_3v6 scales every branch with the core current that
the constant-gm relation gives at that corner; the columns with R(T) apply the kit's
coefficients to Rbias by hand.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Budget
   * - supply current, tt_27_3v3
     - 97.8 uA
     - about 190 uA nominal
   * - supply current, ff_125_3v6 with R(T)
     - 193.0 uA
     - 500 uA
   * - offset sigma: pair, sinks, mirror load
     - 1.23, 0.66, 1.06 mV
     -
   * - offset sigma, total
     - 1.75 mV
     - 2.2 mV
   * - non-dominant phase loss, tt_27_3v3
     - 8.9 deg
     - 30 deg
   * - non-dominant phase loss, ff_125_3v6
     - 24.0 deg
     - 30 deg

The sizing stops with an error when the supply current with R(T) exceeds 500 uA at either
corner or when the phase loss exceeds 30 degrees at either corner. The supply current at every
locked corner, with and without R(T), is in the bias corner report (largest with R(T):
202.1 uA at ff_125_3v6, from ``python3 -m apposedpairs.sizing.bias_corners``).

3. Hand model against ngspice
=============================

``make hand-model`` sizes the op-amp, renders its schematic and compares the hand model with
ngspice: gm1 and IB from the operating point, the UGB and phase margin from the loop gain of
the follower broken for AC, p2 from the transimpedance of the second stage with Rc replaced by
1/Gm2, and the offset sigma from 20 mismatch samples of the follower powered up by a 10 us
ramp. Each tolerance is below a factor of 2. The run on the commit that adds this file gave the
following table.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 15 15

   * - Figure
     - Hand
     - ngspice
     - Error
     - Limit
   * - tt_27_3v3 gm1
     - 118.4 uS
     - 119.6 uS
     - -1.0 %
     - 10 %
   * - tt_27_3v3 p2
     - 43.76 MHz
     - 47.87 MHz
     - -8.6 %
     - 30 %
   * - tt_27_3v3 UGB
     - 24.71 MHz
     - 23.26 MHz
     - +6.3 %
     - 20 %
   * - tt_27_3v3 PM
     - 81.2 deg
     - 74.1 deg
     - +7.0 deg
     - 10 deg
   * - ff_125_3v6 gm1
     - 138.1 uS
     - 142.1 uS
     - -2.8 %
     - 10 %
   * - ff_125_3v6 p2
     - 43.15 MHz
     - 47.06 MHz
     - -8.3 %
     - 30 %
   * - ff_125_3v6 UGB
     - 28.66 MHz
     - 28.20 MHz
     - +1.6 %
     - 20 %
   * - ff_125_3v6 PM
     - 66.0 deg
     - 64.2 deg
     - +1.8 deg
     - 10 deg
   * - IB, tt_27_3v3
     - 1.50 uA
     - 1.49 uA
     - +0.7 %
     - 10 %
   * - offset sigma, tt_27_3v3
     - 1.75 mV
     - 1.63 mV
     - +7.3 %
     - 40 %

The hand model reads the phase margin at tt_27_3v3 7 degrees high, because it treats the
mirror's pole-zero pair as acting on half the signal and ignores the cascode nodes' own
capacitance beyond the tables' unit-width values.

4. Operating point
==================

ngspice can settle its operating point where the res_xhigh_po body model has a negative
resistance, many volts outside the rails, with the core dead and the start-up on. Two measures
keep it on the powered solution: every deck of the project runs with
``.option method=gear rshunt=1e12``, and a reverse-biased NMOS drain (MB17) sits on the Rbias
node. The 1 Tohm shunts move no current figure by more than 1 pA per volt.
