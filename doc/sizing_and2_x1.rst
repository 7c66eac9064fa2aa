Sizing of and2_x1
=================

and2_x1 keeps buf_x1's output section and puts two pairs in series gating on the unit tail (thesis, section
3.2, Form II). The pair A is placed at level 2 and the pair B at level 1, and both take the FSCL levels
unshifted. With B low, XNBN pulls the tail current from Y, so Y is low whatever A is. With B high the current
reaches the pair A, and A high pulls it from Y_N through XNA, so Y is high only when A and B are both high.

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Role
   * - XPS1, XPS2
     - 2.25 / 1.0
     - sources, Iss2 = 22.5 uA each from VBP
   * - XPL1, XPL2
     - 0.5 / 0.6
     - loads, gate and drain on VSS
   * - XNA, XNAN
     - 3 x 1.6 / 0.45
     - level 2, pair A, common source N2
   * - XNB, XNBN
     - 3 x 1.6 / 0.45
     - level 1, pair B, common source N1
   * - XNDB
     - 3 x 1.6 / 0.45
     - held off (gate on VSS), drains on Y_N opposite XNBN's on Y
   * - XNT
     - 1.6 / 1.5
     - unit tail, Iss1 = 20 uA from VBN

Design steps
------------

We followed the thesis's design steps (sections 2.1.1 and 2.3.1, which section 3.1 carries over to complex
gates) as the plan adapts them.

1. Pair size. Equation (6), (W/L) = 2 Iss1 / (Kn Vsw^2), needs Kn of the kit's device. We take it as gm^2 / (2
   Id W/L) of a pair device carrying Iss1 with its gate at VH and its drain at VL, so that body effect is in
   it. At typ_3p30V_27C and 27 C this gives Kn = 121 uA/V^2, and with Vsw = 640 mV a pair of 0.36 um at L
   0.45 um. At slow_3p00V_125C and 125 C, where restoration is least, Kn is 67 uA/V^2 and the pair 0.48 um.
2. Loads and currents. The output section is buf_x1's, sized with equations (19), (20) and (21), so the VL
   branch carries Iss2 - Iss1 = 2.5 uA and the output levels are the library's.
3. Check. Every corner at -40, 27 and 125 C, with the bias fixture of the sign-off configuration and the
   inputs at the output levels of buf_x1 driven by its own levels (a fixed-point run per point).
4. Level shift. None. Two levels leave the tail node far above the tail's saturation voltage (Results below),
   so level 1 takes the FSCL levels unshifted, as in buf_x1.

Pair size against restoration at slow_3p00V_125C and 125 C, every pair device alike:

.. list-table::
   :header-rows: 1

   * - Pair (fingers x um)
     - Total width (um)
     - Ratio A
     - Ratio B
     - Remark
   * - 1 x 0.48
     - 0.48
     - 0.667
     - 0.616
     - equation (6)
   * - 1 x 1.2
     - 1.20
     - 1.112
     - 1.046
     - 2.5 times equation (6)
   * - 2 x 1.6
     - 3.20
     - 1.657
     - 1.651
     -
   * - 3 x 1.6
     - 4.80
     - 1.881
     - 1.902
     - schematic
   * - 4 x 1.25
     - 5.00
     - 1.896
     - 1.919
     -
   * - 4 x 1.3
     - 5.20
     - 1.919
     - 1.944
     - least for 1.9
   * - 4 x 1.6
     - 6.40
     - 2.037
     - 2.076
     -

The width of equation (6) gives a ratio of 0.62, and two and a half times that width 1.05. The factor of 2.5
that was planned for a ratio of 1.9 reads the ratio as growing with the width. In the square law it grows only
as the square root of the width, and in the kit's models more slowly still.

The schematic has 3 fingers of 1.6 um (4.8 um) on every pair device. The least total width in the study that
keeps both ratios at or above 1.9 there is 5.2 um (4 x 1.3 um), 11 times the width of equation (6). At this
point it gives A 1.881 and B 1.902.

A fourth finger on every pair device is what the goal takes, but the layout generator does not build it. With
200 million z3 units a query, 300 million in all and seed 1, it found no placement of four fingers of 1.3 um
on every pair at 39 sites within one query, and with four fingers on the pair A and three of 1.6 um on B it
spent the whole total. Three fingers of 1.6 um build at 33 sites, and at 37 with the held-off XNDB that gives
Y_N the drains that XNBN gives Y (Layout generator, section Even output loads). We keep them and accept a
ratio of A under the goal at the slow corner and 125 C. The restoration rows ask for 1.5.

Results
-------

VH and VL are the output levels of buf_x1 at the point, which drive the inputs. The ratio of each input is
taken with the other input held high, over the full span of the output, from -0.8 to +0.8 of the operating
swing. The swing is the least magnitude of V(Y) - V(Y_N) over the four input states. The VDD current is the
cell's own supply in each state (the fixture is not in it), and the spread is its largest less its least over
the mean. The tail node (N1) and the level-2 node (N2) are the least over the states.

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - VH (V)
     - VL (V)
     - Swing (mV)
     - Ratio A
     - Ratio B
     - VDD current (uA)
     - Spread (%)
     - Tail node (V)
     - N2 (V)
   * - typ_3p30V_27C
     - -40
     - 2.227
     - 1.659
     - 567
     - 2.337
     - 2.387
     - 45.62
     - 0.001
     - 1.193
     - 1.247
   * - typ_3p30V_27C
     - 27
     - 2.295
     - 1.655
     - 639
     - 2.109
     - 2.145
     - 45.45
     - 0.001
     - 1.237
     - 1.301
   * - typ_3p30V_27C
     - 125
     - 2.394
     - 1.643
     - 750
     - 1.911
     - 1.937
     - 45.18
     - 0.001
     - 1.307
     - 1.385
   * - slow_3p00V_125C
     - -40
     - 2.221
     - 1.642
     - 578
     - 2.340
     - 2.387
     - 44.80
     - 0.001
     - 1.121
     - 1.176
   * - slow_3p00V_125C
     - 27
     - 2.286
     - 1.636
     - 649
     - 2.107
     - 2.141
     - 44.52
     - 0.002
     - 1.162
     - 1.228
   * - slow_3p00V_125C
     - 125
     - 2.370
     - 1.620
     - 749
     - 1.881
     - 1.902
     - 43.73
     - 0.003
     - 1.221
     - 1.302
   * - fast_3p60V_m40C
     - -40
     - 2.224
     - 1.668
     - 556
     - 2.331
     - 2.383
     - 46.32
     - 0.001
     - 1.259
     - 1.311
   * - fast_3p60V_m40C
     - 27
     - 2.292
     - 1.665
     - 626
     - 2.103
     - 2.141
     - 46.12
     - 0.001
     - 1.302
     - 1.364
   * - fast_3p60V_m40C
     - 125
     - 2.393
     - 1.655
     - 737
     - 1.908
     - 1.937
     - 45.91
     - 0.001
     - 1.372
     - 1.448

The least ratio is 1.881, at slow_3p00V_125C and 125 C, and the least swing 556 mV, at fast_3p60V_m40C and
-40 C.

Run
---

Made by ``.venv/bin/python benches/sizing/and2_x1.py --jobs 2`` on 2026-12-21 from
``cells/and2_x1/and2_x1.cdl``, with ngspice and the kit's corner models, at schematic level without layout.
