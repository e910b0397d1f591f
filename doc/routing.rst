=====================
apposedpairs routing
=====================

1. Track grid
=============

The router in ``apposedpairs/route`` joins the ports of placed primitives on a fixed grid of
tracks: met1 and met3 run along rows, met2 along columns. Every node carries a pad that holds
the enclosure rules of the cuts that can land on it, and every wire is as wide as its layer's
pad, so a node can take a via at any point of a route. The pitches are the widest pad across a
track plus the layer's spacing, taken from the technology module's rules, so two neighbouring
tracks are always legal. The grid's origin is (0, 0) of the block, so a block places its
primitives with their ports on tracks.

The grid's figures are given in the following table. They follow from m1.1 and m1.2, m2.1 and
m2.2, m3.1 and m3.2, via.1a, via.4a and via.5a, m2.4 and m2.5, via2.1a, via2.4 and via2.4a,
m3.4 and m3.6.

.. list-table::
   :header-rows: 1

   * - Layer
     - Runs along
     - Wire and pad across (um)
     - Pad along (um)
     - Pitch (um)
     - Halo (nodes)
     - Lone pad along (um)
   * - met1
     - rows
     - 0.26
     - 0.32
     - 0.63
     - 1
     - 0.32
   * - met2
     - columns
     - 0.28
     - 0.37
     - 0.42
     - 0
     - 0.37
   * - met3
     - rows
     - 0.33
     - 0.33
     - 0.63
     - 1
     - 0.73

The row pitch is set by met3, whose 0.30 um spacing is twice that of met1, and met1 shares the
rows. Along a row, nodes are one column pitch (0.42 um) apart, which is closer than two met1 or
met3 pads of different nets may come, so a node beside another net's node on the same track is
not free (the halo). A met3 pad that stands alone, a pin left by a via, is drawn 0.73 um long to
meet m3.6.

2. Routing
==========

Nets are routed one at a time, in the order the block gives, by a shortest-path search
(scipy's Dijkstra) over the free nodes. A wire costs its length in um and a via 2 um, so a
route prefers few layer changes. Each layer change is drawn as a via, and a change from met1 to
met3 as the stack of both cuts. A node is free for a net when its pad keeps the layer's spacing
from all placed metal (and from capm by capm.11 on met3), no other net owns it, and no other net
owns its neighbour along the track. The placed metal of the net's own ports blocks it too,
except on the nodes that land on those ports.

A port lands on every free node whose centre lies on its box. A port with no free node there
is joined by a straight stub, as wide as the layer's wire, to the free nodes at most two tracks
away whose stub and pad keep their spacing. Ports of one net on one piece of metal count as one
terminal. The search joins the terminals one by one, each to the nearest part of the tree built
so far.

Each net has a class, given when it is routed, as listed below.

.. list-table::
   :header-rows: 1

   * - Class
     - Routing
   * - signal
     - shortest path
   * - supply
     - shortest path, then each pending shield end tied to the net
   * - bias
     - shortest path over nodes whose neighbours on their layer, diagonals included, are free for
       shields

A bias line of polarity n is shielded by VSS and one of polarity p by VDD. Every node of the
line is shielded on its own layer: the nodes one track away on each side, the diagonal nodes
at the ends of each wire and at the outer corner of each bend, and on met2 the next node along
the track past the end of the line. A via stack is therefore ringed on every layer it touches.
On met1 and met3 the next node along the track past an end stays empty, because the halo keeps
every other net off it. The search only uses nodes whose shield nodes are free for the supply,
or already lie on placed metal of the line itself or of its supply, and only wires whose
shield wires on both sides are free, so a bias line is either shielded at every node or not
routed. A node on the line's own port piece only needs its neighbours free of other routed
nets, because the metal around it belongs to the device. A bias net needs at least two
terminals. Neighbouring shield nodes are joined by wires along their track and by vias where
two layers meet, and each end of each joined shield is tied to the supply by its own shortest
path, which starts with a via or runs on along the track, and never through the shield
itself. The ties are routed when the supply is routed, or at once when it was routed before.
Before anything is drawn, ``finish()`` counts the nodes next to every bias line on its layer,
the diagonals included, that carry any net but the line's own shield supply, and refuses the
drawing when the count is not 0.

Nothing is drawn until ``finish()``, which refuses shields whose supply was never routed and
pins of a net that was never routed. Every refusal raises ``RouteError`` with a message that
names the net and its pins or ports, as listed in the following table, and the build then
writes no file.

.. list-table::
   :header-rows: 1

   * - Case
     - Refusal
   * - no path between two terminals
     - ``net NET: no route from PIN to PORT``
   * - no path with free shield tracks
     - ``net NET: no route with shield tracks on both sides from ...``
   * - pins of two nets on one node, or on neighbouring nodes of one track
     - ``nets A and B are both asked onto one LAYER track at (x, y) um``
   * - pin off the grid
     - ``pin NET at (x, y) um on LAYER is off the grid; the nearest node is at ...``
   * - port that reaches no free track
     - ``net NET: port NET on LAYER at ... reaches no free track, on it or by a short stub``
   * - shield end that cannot reach its supply
     - ``shield of bias net NET cannot be tied to SUPPLY at its end ...``
   * - shield node beside a bias line taken by another net
     - ``net NET: no shield can be placed at (x, y) um on LAYER, which net A takes; terminals ...``
       at routing, ``net NET: net A lies beside it at (x, y) um on LAYER ...`` at ``finish()``
   * - bias net with one terminal
     - ``bias net NET has one terminal (...); a bias line joins at least two``
   * - pin coordinate that is not a finite number
     - ``pin NET on LAYER: x = VALUE must be a finite number of um``
   * - wire length of a net the router does not hold
     - ``no net 'NET' in this router``

3. Test cell
============

``routed_bias`` in ``cells/primitives.toml`` proves the router. It holds two copies of one
circuit. In each, a PMOS mirror (pattern ABBA, 2 um by 3 um, A its diode) feeds an NMOS sink
array (ABBA, 2 um by 2 um, A its diode) through the bias line NB, about 100 um of met3 from the
mirror's output drain to the sinks' gate column. A signal wire SIG with a pin at each end runs
beside the line between the two guard rings. It carries no devices, so that the only coupling
from SIG to NB is the routed wiring. The copies differ as listed below.

.. list-table::
   :header-rows: 1

   * - Copy
     - NB routed as
     - SIG track
   * - S
     - bias, polarity n, shields tied to VSS at both ends
     - two rows from NB, the first free track past the shield
   * - U
     - signal
     - one row from NB, the first free track beside it

Both copies are DRC, LVS and extraction clean in ``signoff run signoff/primitives.toml``.

4. Coupling
===========

The command bench ``routed_coupling`` (``python3 -m apposedpairs.checks.coupling``) reads the
extracted netlist and sums the capacitor cards between each line and its signal net. Net names
are matched regardless of case, because Magic writes internal nets such as NB_S in lower case.
The row routed_shield_ratio holds the shielded copy's coupling to at most a tenth of the
unshielded copy's.

The figures below are from ``signoff run signoff/primitives.toml`` on the commit that added
the router (the routed_coupling bench at tt_27_3v3, and the same bench in the run of the
shield_removed fault).

.. list-table::
   :header-rows: 1

   * - Case
     - Spacing (um)
     - Hand (fF)
     - Extracted (fF)
   * - copy U, NB_U to SIG_U
     - 0.30
     - 9.714
     - 9.714
   * - copy S, NB_S to SIG_S
     - shield between
     - 0
     - 0
   * - copy S with shield_removed, NB_S to SIG_S
     - 0.93
     - 5.113
     - 5.113

The hand figure is the kit's sidewall coupling of met3 in Magic's technology file (74 aF per um
of facing edges, over the spacing plus 0.40 um) times the 91.89 um that SIG runs beside NB (its
91.56 um of track and its two end pads). Magic couples an edge only to the nearest facing edge
within its side halo, so the shield takes all of the sidewall coupling and no card remains
between NB_S and SIG_S. The ratio is therefore 0 with the shields and 0.526 without them.

The shields were extended from the wires of the line to every node of it (via stacks, wire ends
and the outer corners of bends). The extracted coupling from each bias line to every other net
of routed_bias is given in the following table, from the extracted netlist of routed_bias in
``signoff run signoff/primitives.toml`` on three commits: c7adb6a (shields on the wires),
97ebce8 (shields at every node) and 42e3619 (shields at every node and the array drains of
section 6). VSS is the shield supply of NB_S, and PG, VDD, OUT and VSS are the nets of the
devices that the line joins. SIG_S is the only other net, and no card joins it to NB_S in any
of the three runs.

.. list-table::
   :header-rows: 1

   * - Nets
     - c7adb6a (fF)
     - 97ebce8 (fF)
     - 42e3619 (fF)
   * - NB_S to VSS (shield supply and sink sources)
     - 32.401
     - 32.388
     - 31.072
   * - NB_S to PG_S (mirror diode)
     - 2.382
     - 2.382
     - 0.160
   * - NB_S to OUT_S (sink output)
     - 1.861
     - 1.861
     - 0.146
   * - NB_S to VDD (mirror sources)
     - 1.638
     - 1.597
     - 3.062
   * - NB_S to SIG_S
     - 0
     - 0
     - 0
   * - NB_U to SIG_U (unshielded copy)
     - 9.714
     - 9.714
     - 9.715

The shields at every node moved only the coupling to VDD, because the via stack where NB_S
leaves the mirror's drain track is now ringed by VSS on met3. The couplings to PG_S and OUT_S
lie inside the two arrays, beside the port pieces where the line enters its devices, which the
router does not draw, and fell once the arrays' drains were rearranged (section 6).

5. Cost
=======

The router's cost is measured by ``python3 -m apposedpairs.blocks.route_benchmark``, a benchmark that
no test or gate reads. It routes the test cell and a synthetic block of 50 nets (five of them
bias nets, with VSS and VDD to tie their shields) whose 2 to 4 pins each are drawn at random
with a fixed seed on a 200 um square with no placed metal. The figures below come from its run
on the commit that added the router, on one core of an AMD EPYC machine (Python 3.11.7, NumPy
2.4.6, SciPy 1.17.1).

.. list-table::
   :header-rows: 1

   * - Case
     - Grid (columns x rows x layers)
     - Nodes
     - Nets
     - Routing (s)
     - Per net (s)
   * - routed_bias
     - 438 x 82 x 3
     - 107748
     - 10
     - 0.62
     - 0.062
   * - 50 nets on a 200 um square
     - 477 x 318 x 3
     - 455058
     - 52
     - 17.06
     - 0.328

Each search walks the whole grid, so the time a net grows with the number of nodes, about
0.71 us a node in both cases. The op-amp's area goal of 30000 um2 (about 170 um a side) gives
328050 nodes, so its 40 or so nets should route in about 9 s. Repeated runs differ by about 10
percent. The synthetic block's GDS was also run once through the kit's KLayout deck and
Magic's full rules, with no violation.

The same benchmark on commit 97ebce8, with the shields at every node, routed every net of both
cases, routed_bias in 0.57 s and the 50 nets in 14.66 s (0.615 us a node).

6. Array drains
===============

The arrays of ``routed_bias`` keep their output drains away from the gate net, as every array
drawn by ``interdigitated_array`` does. The diode device has its drains tied to the gate strap
above the row in li1, so it has no drain track. Below the row a source track runs under all of
the units, and the output drain tracks lie below it, one for each output device in letter
order. Each drain strip is contacted once, at its lower end for an output and at its upper end
for the diode, while the source strips keep their full contact columns.

Before this change each device had its own drain track in letter order, so the diode's track
ran 0.14 um from the output's track and the output's strips crossed it. The sink array of
commit c7adb6a alone, extracted by Magic with the settings of the sign-off extraction and with
layers left out in turn, gave 1.07 fF of the 1.86 fF from the two met2 tracks, 0.13 fF from the met1 strips and
vias, and 0.66 fF from the output drains' contact columns beside their own gate fingers. The
router's wires added nothing.

The coupling of each array's output to its gate net is listed in the following table, from
the extracted netlist of ``signoff run signoff/primitives.toml``. The figures before the change
are the netlist's cards on commit c7adb6a. Those after it are read on commit 7d7bde3 by the
bench routed_pairs (``python3 -m apposedpairs.checks.coupling --cell routed_bias --pair OUT_S
NB_S --pair PG_S NB_S``), whose figure out_s_nb_s_ff the row routed_sink_coupling holds to at
most 0.186 fF.

.. list-table::
   :header-rows: 1

   * - Nets
     - Array
     - Before (fF)
     - After (fF)
   * - OUT_S to NB_S
     - NMOS sinks, output to gate
     - 1.861
     - 0.146
   * - PG_S to NB_S
     - PMOS mirror, gate to output
     - 2.382
     - 0.160

The source track adds capacitance from each output to its supply. In the same runs OUT_S to
VSS rose from 2.04 to 3.13 fF and NB_S to VDD from 1.64 to 3.08 fF. A unit's drain current
now flows along its 0.28 um drain strip to the one contact. For a 2 um unit the strip is 7.1
squares of the kit's 114 ohm (n) or 191 ohm (p) diffusion, so its far end lies at most 0.4 mV
(n) or 0.7 mV (p) per uA of unit current from the contact. The devices are in saturation, so
their current hardly changes, and the extraction carries no resistance, so the benches do not
show this drop. The mirror and sink rows read the same figures before and after.
