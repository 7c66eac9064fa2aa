Sizing of and3_x1
=================

and3_x1 keeps buf_x1's output section and puts three pairs in series gating on the unit tail (thesis, section
3.2, Form II). The pair A is placed at level 3, B at level 2 and C at level 1, and all three take the FSCL
levels unshifted. With C low, XNCN pulls the tail current from Y. With C high and B low, XNBN pulls it from Y.
Only with B and C both high does the current reach the pair A, and A high pulls it from Y_N through XNA, so Y
is high only when A, B and C are all high.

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
     - level 3, pair A, common source N3
   * - XNB, XNBN
     - 3 x 1.6 / 0.45
     - level 2, pair B, common source N2
   * - XNC, XNCN
     - 3 x 1.6 / 0.45
     - level 1, pair C, common source N1
   * - XPCY
     - 1.0 / 1.1
     - gate on Y_N, source, drain and well on VDD, for the drains of XNBN and XNCN on Y
   * - XNT
     - 1.6 / 1.5
     - unit tail, Iss1 = 20 uA from VBN

Design steps
------------

We followed the design steps of and2_x1 (``sizing_and2_x1.rst``) with one more level.

1. Pair size. Equation (6) with Kn taken from a pair device carrying Iss1, its gate at VH and its drain at VL,
   gives Kn = 121 uA/V^2 and a pair of 0.36 um at L 0.45 um at typ_3p30V_27C and 27 C, and 67 uA/V^2 and
   0.48 um at slow_3p00V_125C and 125 C. and2_x1 showed that this width restores far too little, so the pair
   size was set by the study below.
2. Loads and currents. The output section is buf_x1's, so the VL branch carries Iss2 - Iss1 = 2.5 uA and the
   output levels are the library's.
3. Check. Every corner at -40, 27 and 125 C, with the bias fixture of the sign-off configuration and the
   inputs at the output levels of buf_x1 driven by its own levels (a fixed-point run per point).
4. Level shift. None. The tail node stays at 1.083 V or more over every state, corner and temperature. Its
   least margin over the tail's saturation voltage (vdss of the model) is 0.620 V, at slow_3p00V_125C and
   125 C, so level 1 takes the FSCL levels unshifted and the cell keeps the unit tail on VBN.

Pair size against restoration at slow_3p00V_125C and 125 C, every pair device alike, against the goal of a
ratio of 1.8 for every input:

.. list-table::
   :header-rows: 1

   * - Pair (fingers x um)
     - Total width (um)
     - Ratio A
     - Ratio B
     - Ratio C
     - Remark
   * - 2 x 1.6
     - 3.20
     - 1.645
     - 1.644
     - 1.564
     - template study
   * - 3 x 1.6
     - 4.80
     - 1.875
     - 1.898
     - 1.851
     - schematic, and2_x1
   * - 4 x 1.25
     - 5.00
     - 1.890
     - 1.914
     - 1.869
     -
   * - 4 x 1.3
     - 5.20
     - 1.913
     - 1.940
     - 1.897
     -
   * - 4 x 1.6
     - 6.40
     - 2.033
     - 2.073
     - 2.042
     -

The schematic has 3 fingers of 1.6 um (4.8 um) on every pair device. They keep every ratio at or above 1.8
there, so the cell needs no fourth finger, which would widen its layout. At this point it gives A 1.875, B
1.898 and C 1.851. With 2 x 1.6 um, C reaches only 1.564.

Results
-------

VH and VL are the output levels of buf_x1 at the point, which drive the inputs. The ratio of each input is
taken with the other two held high, over the full span of the output, from -0.8 to +0.8 of the operating
swing. The swing is the least magnitude of V(Y) - V(Y_N) over the eight input states, and the run fails if any
state gives the wrong output. The VDD current is the cell's own supply in each state (the fixture is not in
it), and the spread is its largest less its least over the mean. N1 (the tail node), N2 and N3 are the least
over the states.

The off-side current is the current that the off device of level 1 or level 2 still carries, with its gate at
VL (XNCN with C high, XNC with C low, XNBN with B high, XNB with B low), the largest over the states, in nA
and in parts per million of the 20 uA tail.

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - VH (V)
     - VL (V)
     - Swing (mV)
     - Ratio A
     - Ratio B
     - Ratio C
     - VDD current (uA)
     - Spread (%)
     - N1 (V)
     - N2 (V)
     - N3 (V)
     - Off-side (nA)
     - Off-side (ppm)
   * - typ_3p30V_27C
     - -40
     - 2.227
     - 1.659
     - 565
     - 2.336
     - 2.385
     - 2.357
     - 45.62
     - 0.001
     - 1.156
     - 1.193
     - 1.247
     - 0.005
     - 0.2
   * - typ_3p30V_27C
     - 27
     - 2.295
     - 1.655
     - 637
     - 2.107
     - 2.143
     - 2.107
     - 45.45
     - 0.002
     - 1.191
     - 1.237
     - 1.301
     - 0.042
     - 2.1
   * - typ_3p30V_27C
     - 125
     - 2.394
     - 1.643
     - 747
     - 1.906
     - 1.934
     - 1.888
     - 45.18
     - 0.003
     - 1.251
     - 1.307
     - 1.386
     - 0.281
     - 14.0
   * - slow_3p00V_125C
     - -40
     - 2.221
     - 1.642
     - 576
     - 2.339
     - 2.386
     - 2.358
     - 44.80
     - 0.002
     - 1.083
     - 1.121
     - 1.176
     - 0.004
     - 0.2
   * - slow_3p00V_125C
     - 27
     - 2.286
     - 1.636
     - 647
     - 2.105
     - 2.138
     - 2.103
     - 44.52
     - 0.003
     - 1.116
     - 1.162
     - 1.228
     - 0.038
     - 1.9
   * - slow_3p00V_125C
     - 125
     - 2.370
     - 1.620
     - 746
     - 1.875
     - 1.898
     - 1.851
     - 43.73
     - 0.005
     - 1.164
     - 1.222
     - 1.302
     - 0.341
     - 17.1
   * - fast_3p60V_m40C
     - -40
     - 2.224
     - 1.668
     - 554
     - 2.330
     - 2.382
     - 2.353
     - 46.32
     - 0.001
     - 1.222
     - 1.259
     - 1.311
     - 0.006
     - 0.3
   * - fast_3p60V_m40C
     - 27
     - 2.292
     - 1.665
     - 624
     - 2.101
     - 2.139
     - 2.103
     - 46.12
     - 0.001
     - 1.257
     - 1.302
     - 1.364
     - 0.050
     - 2.5
   * - fast_3p60V_m40C
     - 125
     - 2.393
     - 1.655
     - 734
     - 1.904
     - 1.934
     - 1.888
     - 45.91
     - 0.002
     - 1.318
     - 1.373
     - 1.448
     - 0.322
     - 16.1

The least ratio is 1.851, at slow_3p00V_125C and 125 C, and the least swing 554 mV, at fast_3p60V_m40C and
-40 C. The least tail node is 1.083 V, at slow_3p00V_125C and -40 C. The largest off-side current is 0.341 nA
(17.1 ppm of the tail), in XNCN with A high, B high and C high, at slow_3p00V_125C and 125 C. With B and C
high, XNC carries the tail current with only 58 mV across it there, which takes N1 lowest over the states and
so opens XNCN the most.

Run
---

Made by ``.venv/bin/python benches/sizing/and3_x1.py --jobs 2`` on 2026-12-21 from
``cells/and3_x1/and3_x1.cdl``, with ngspice and the kit's corner models, at schematic level without layout.
