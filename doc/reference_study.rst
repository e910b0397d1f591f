=============================
apposedpairs reference study
=============================

1. Design
=========

The op-amp follows the method of the reference report, ECE 164 Project, pages 4 to 6: a
PMOS-input folded cascode, an NMOS common-source second stage, Miller compensation with a
series nulling resistor, magic-battery cascode bias and a constant-gm bias. The report's
process is not SKY130, so its device figures do not carry over. Its macro-model values are
recomputed here from its own inputs by ``apposedpairs/sizing/macro.py`` and placed beside the
printed ones. They are compared, never used as pass marks.

The tables of section 3 and section 5 were written from the output of
``python3 -m apposedpairs.sizing.macro --reference`` on the commit that adds this file.

2. Inputs
=========

The inputs of the report's route are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Input
     - Value
     - Source
   * - Cc
     - 1.6 pF
     - ECE 164 Project, page 4
   * - UGB
     - 90 MHz
     - ECE 164 Project, page 4
   * - Gm2/Gm1
     - 5
     - ECE 164 Project, page 4
   * - Av1, Av2
     - 52 dB, 23 dB
     - ECE 164 Project, page 4
   * - C1
     - 100 fF
     - ECE 164 Project, page 4
   * - C2
     - 2 pF
     - the project's load; the report gives C2 as about CL without a value
   * - m of the constant-gm core
     - 4
     - ECE 164 Project, page 6
   * - gm/ID of the bias devices
     - 10
     - ECE 164 Project, page 6

3. Figures
==========

The route is gm1 = 2π UGB Cc, Gm2 = 5 gm1, Rc = 1/Gm2, R1 = Av1/gm1, R2 = Av2/Gm2,
p1 = 1/(R1 Gm2 R2 Cc), p2 = Gm2/C2, p3 = (1/(Rc Cc))(1 + Cc/C1) and
PM = 90° − atan(ωc/p2) − atan(ωc/p3), with ωc = gm1/Cc. The bias rows use
Gm = 2 (1 − 1/√m)/Rbias, which is Rbias = 1/Gm at m = 4, and a bias current of Gm over the
gm/ID of the bias devices. The report's figures and the route's, from both values of gm1, are
compared in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 20 24

   * - Figure
     - Unit
     - Report
     - From 955.04 uS
     - From 2π 90 MHz 1.6 pF
   * - UGB from gm1
     - MHz
     - 90
     - 95
     - 90
   * - gm1
     - uS
     - 955.04
     - 955.04
     - 904.78
   * - Gm2
     - mS
     - 4.775
     - 4.7752
     - 4.5239
   * - Rc = 1/Gm2
     - ohm
     - 209.41
     - 209.42
     - 221.05
   * - R1
     - kohm
     - 417
     - 416.85
     - 440.01
   * - R2
     - kohm
     - 2.96
     - 2.9581
     - 3.1224
   * - p1, 1/(R1 Gm2 R2 Cc)
     - krad/s
     - 106
     - 106.15
     - 100.56
   * - p1, 1/(R2 C2)
     - krad/s
     - 106
     - 169029
     - 160134
   * - p2 = Gm2/C2
     - Grad/s
     - 2.116
     - 2.3876
     - 2.2619
   * - p3
     - Grad/s
     - 50.7
     - 50.737
     - 48.066
   * - PM
     - deg
     - 75.29
     - 75.29
     - 75.29
   * - Loop gain
     - dB
     - not given
     - 75
     - 75
   * - Rbias, m = 4
     - kohm
     - 1.05
     - 1.0471
     - 1.1052
   * - Bias current, gm/ID 10
     - uA
     - 91
     - 95.504
     - 90.478

4. Differences from the report
==============================

Page 4 states a UGB of 90 MHz, which gives gm1 = 904.8 uS. The printed 955.04 uS is
2π 95 MHz 1.6 pF. Gm2, Rc, R1, R2, p1 and p3 of page 4 all follow from 955.04 uS within
1 percent, so page 4 used that value throughout.

Page 4 writes p1 as 1/(R2 C2), but its 106 krad/s is the Miller pole 1/(R1 Gm2 R2 Cc).
The printed expression gives about 169 Mrad/s.

The printed p2 of 2.116 Grad/s does not follow from any stated input. Gm2/C2 with 4.775 mS
would need C2 = 2.26 pF, and the full p2 of section 5 gives 2.146 Grad/s at C2 = 2 pF.

The printed PM of 75.29 degrees is reproduced with C2 = 2 pF and ωc = gm1/Cc. With these,
ωc/p2 = C2/(5 Cc) = 0.25 and ωc/p3 = 1/(5 (1 + Cc/C1)) = 1/85, so the PM does not depend
on gm1. The printed p2 with ωc = 2π 90 MHz would give 74.40 degrees.

Page 6 mixes the two values of gm1. Its Rbias of about 1.05 kohm is 1/955 uS, while its bias
current of about 91 uA is 904.8 uS over a gm/ID of 10. From 955.04 uS the current would be
95.5 uA.

The magic batteries of page 6 are sized from the folded-cascode devices, as listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 20 10 40 30

   * - Battery
     - k
     - Ratio
     - Devices
   * - PMOS
     - 3
     - W/L of Mb5b = 2/3 W/L of M4
     - Mb9, Mb5a, Mb12, Mb13 as M4, Mb10 and Mb6 as M5
   * - NMOS
     - 5
     - W/L of Mb14b = 2/5 W/L of M7
     - Mb14a as M7, Mb15 as M6

5. Design model on the same inputs
==================================

The design does not keep Rc = 1/Gm2. It uses the full second pole
p2 = Gm2 Cc/(C1 C2 + Cc (C1 + C2)) and places the left-half-plane zero on it with
Rc = (1 + (C1 + C2)/Cc + C1 C2/Cc²)/Gm2, which moves p3 to 1/(Rc C1). On the report's inputs
this gives the figures in the following table. The report gives no fold or mirror pole, so
the margin counts p2, the zero and p3 only.

.. list-table::
   :header-rows: 1
   :widths: 36 12 26 26

   * - Figure
     - Unit
     - From 955.04 uS
     - From 2π 90 MHz 1.6 pF
   * - Full p2
     - Grad/s
     - 2.1462
     - 2.0332
   * - Rc, zero on full p2
     - ohm
     - 500.63
     - 528.44
   * - p3 = 1/(Rc C1)
     - Grad/s
     - 19.975
     - 18.923
   * - PM, p2, zero and p3
     - deg
     - 88.288
     - 88.288
