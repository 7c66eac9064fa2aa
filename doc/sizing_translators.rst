Sizing of the translators
=========================

cmos2fscl and fscl2cmos connect the FSCL cells to 3.3 V CMOS logic. Both hang on the unit tail on VBN (Iss1 = 20 uA from the fixture) and use only sg13_hv devices. The sizes below were chosen on the kit's hv models at schematic level and then swept over the three corners at -40, 27 and 125 C with signoff's bias fixture (bias_ref's topology, 20 uA reference). Device currents in the tables are at the typical corner, 3.3 V and 27 C.

cmos2fscl
---------

The cell is the input translator of CMOS Differential Logic Techniques for Mixed-Mode Applications (section 3.5.1): buf_x1's output section over an NMOS pair that compares A with a reference REF made inside the cell. The thesis doubles the pair because a single-ended TTL input gives it half the differential drive. A swings from rail to rail here, so a single narrow XNA takes the whole tail, and XNR keeps four fingers.

* The sources, loads and tail are buf_x1's, so the outputs sit at the library's VH and VL, with Iss2 = 22.5 uA a source and 2.5 uA in the VL-side load by design.
* REF comes from a PMOS diode (XPD) from VDD over an NMOS diode (XND) to VSS, so it follows the supply. It sits at 0.480 to 0.503 of VDD over the run. The input threshold (A at which Y = Y_N in a DC sweep) sits at 0.543 to 0.615 of VDD, above REF because XNA is far narrower than XNR. A divider of two equal PMOS diodes sat at 0.585 of VDD in our scratch runs. We moved REF down to VDD/2 for equal noise margins, because an ideal reference at half VDD still left a least swing of 544 mV in those runs.
* The divider draws 5.0 to 17.0 uA, the same in both states, and it is part of the cell's VDD current. Both diodes are long to keep that current down.
* With A low the reference side conducts and the tail node sits at REF - Vgs, lowest at the slow corner. The tail then carries down to 18.95 uA (slow_3p00V_125C, 125 C) against 20.00 uA with A high, which lifts VL on Y a little. The swing keeps its margin.
* XNA is small so that the outputs settle. With A at VDD, XNA is deep in triode and ties S1 to Y_N, so XNA's channel and everything on S1 load Y_N, where the conductance is only 14 to 16 uS. With four fingers of 1.6 um, a 50 ps edge of A lifted Y_N to 2.81 V and S1 to 1.98 V through XNA's gate capacitance (typical corner, 27 C), Y_N carried 27 fF, and it was still 5.0 % (slow, -40 C) to 13.8 % (fast, 125 C) of the swing above VL at the end of the window. At 0.5 um the same edge lifts Y_N to 1.97 V and S1 to 1.16 V, and Y_N carries 7 fF.
* One finger of 1.6 um met the limit on the schematic with 1.5 %, but the extracted layout of a first generator run put 5.9 fF of wire on Y_N and 1.5 fF between Y_N and VBP, and Y_N then ended 5.7 % away (fast, 125 C). We narrowed XNA to 0.5 um for that margin. The extracted layout of the 0.5 um netlist carries 2.1 fF of wire on Y_N and 0.14 fF to VBP, and it ended at most 2.5 % away (slow, -40 C, 150 ps, 1 fF) over the characteriser's five slews and loads.
* In our scratch runs, two fingers on XNA ended 4.9 % of the swing away. A source follower on A with a sink on VBN kept XNA in saturation, but it moved the input threshold to 0.76 to 0.91 of VDD, left the pair short of full switching at the slow corner and 125 C, and still ended 6.3 % away. Two fingers on XNR instead of four lowered S1 with A low by 41 mV (slow, -40 C) and cost 21 mV of swing (slow, 125 C).
* REF is a high-impedance node. An edge of A moves the tail node by 0.52 to 0.90 V, and the gate capacitance of XNR couples part of that into REF (the kick column below). A is at a rail by then, so the kick does not flip the output. The falling edge is the slower one because the tail alone must discharge the tail node.
* A's full swing also couples into Y_N through the gate-drain capacitance of XNA. Scratch runs with edges of 1, 5 and 20 ns at every corner and temperature showed exactly two crossings of Y = Y_N a period.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W / L (um)
     - m
     - A low (uA)
     - A high (uA)
     - Role
   * - XPS1
     - PMOS
     - 2.25 / 1
     - 1
     - 22.81
     - 22.63
     - source of Y, Iss2 from VBP
   * - XPS2
     - PMOS
     - 2.25 / 1
     - 1
     - 22.63
     - 22.82
     - source of Y_N, Iss2 from VBP
   * - XPL1
     - PMOS
     - 0.5 / 0.6
     - 1
     - 3.24
     - 22.63
     - load of Y, gate and drain on VSS
   * - XPL2
     - PMOS
     - 0.5 / 0.6
     - 1
     - 22.63
     - 2.63
     - load of Y_N, gate and drain on VSS
   * - XPD
     - PMOS
     - 1.2 / 2
     - 1
     - 9.24
     - 9.24
     - reference divider, upper diode
   * - XND
     - NMOS
     - 0.3 / 2
     - 1
     - 9.24
     - 9.24
     - reference divider, lower diode
   * - XNA
     - NMOS
     - 0.5 / 0.45
     - 1
     - 0.00
     - 20.18
     - input side of the pair, pulls Y_N down when A is high
   * - XNR
     - NMOS
     - 1.6 / 0.45
     - 4
     - 19.58
     - 0.00
     - reference side of the pair, gate on REF
   * - XNT
     - NMOS
     - 1.6 / 1.5
     - 1
     - 19.58
     - 20.18
     - tail, Iss1 from VBN

fscl2cmos
---------

The cell is the output translator of the same thesis (section 3.5.2), rebuilt as a symmetrical mirror stage after finding 1 and case R4 of the design review. The pair on A and A_N steers the tail current into one of two PMOS diodes. The A_N side's diode (P1) drives the pull-up mirror XPU onto the inner node Z. The A side's diode (P2) feeds the leg XPF into the NMOS diode XND (N1), whose mirror XNDN pulls Z down. Z therefore reaches a rail in both states, and the inverter XIP, XIN gives Y = A at CMOS levels.

* With A high the tail current flows through XPD2, and XPF copies it into XND. XNDN holds Z at VSS and carries only leakage, because XPU is off.
* With A low the tail current flows through XPD1. XPU holds Z at VDD and carries only leakage, so the matching leg XPM into XNM draws what XPF and XND draw in the other state. Without this leg the stage drew 20 uA against 40 uA.
* The VDD current is therefore about 2 Iss1 in both states (40.4 to 41.5 uA over the run). XPM and XNM have exactly the sizes of XPF and XND and see the same drain voltages, so the spread rests on that match and on leakage.
* The pair is buf_x1's, since the input has buf_x1's swing.
* The mirrors are 1:1 and small. Their accuracy matters only between XPM and XPF, so short devices cost nothing in the static current. The diode of the side that is off floats near VDD and must fall about 1 V at the next edge, so its gate capacitance sets most of the delay. In our scratch runs, mirrors of 2/0.6 um gave 1.4 to 1.7 ns, and a 1:2 ratio onto Z gained only about 15 % for two more fingers, so we kept 1:1.
* Z falls to within microvolts of VSS, so the inverter's NMOS (XIN) stays off. At the fast corner and 125 C, Z low is 3.5 uV against a threshold of 0.362 V (0.1 uA a square), and XIN carries 0.20 nA.
* The inverter draws crossover current only while Z moves, so fscl2cmos is the one cell of the library that draws switching current.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W / L (um)
     - m
     - A low (uA)
     - A high (uA)
     - Role
   * - XNA
     - NMOS
     - 1.6 / 0.45
     - 2
     - 0.00
     - 20.05
     - pair, A side, drain on P2
   * - XNAN
     - NMOS
     - 1.6 / 0.45
     - 2
     - 20.05
     - 0.00
     - pair, A_N side, drain on P1
   * - XNT
     - NMOS
     - 1.6 / 1.5
     - 1
     - 20.05
     - 20.05
     - tail, Iss1 from VBN
   * - XPD1
     - PMOS
     - 1.2 / 0.4
     - 1
     - 20.05
     - 0.00
     - diode of the A_N side
   * - XPU
     - PMOS
     - 1.2 / 0.4
     - 1
     - 0.00
     - 0.00
     - pull-up mirror onto Z
   * - XPM
     - PMOS
     - 1.2 / 0.4
     - 1
     - 20.85
     - 0.00
     - matching leg
   * - XNM
     - NMOS
     - 0.6 / 0.45
     - 1
     - 20.85
     - 0.00
     - diode of the matching leg
   * - XPD2
     - PMOS
     - 1.2 / 0.4
     - 1
     - 0.00
     - 20.05
     - diode of the A side
   * - XPF
     - PMOS
     - 1.2 / 0.4
     - 1
     - 0.00
     - 20.85
     - feed leg of the pull-down mirror
   * - XND
     - NMOS
     - 0.6 / 0.45
     - 1
     - 0.00
     - 20.85
     - diode of the pull-down mirror
   * - XNDN
     - NMOS
     - 0.6 / 0.45
     - 1
     - 0.00
     - 0.00
     - pull-down mirror onto Z
   * - XIP
     - PMOS
     - 2 / 0.4
     - 1
     - 0.00
     - 0.00
     - output inverter, PMOS
   * - XIN
     - NMOS
     - 1 / 0.45
     - 1
     - 0.00
     - 0.00
     - output inverter, NMOS

Results
-------

Made by ``.venv/bin/python benches/sizing/translators.py`` on 2026-12-20 from the two schematics, with ngspice, the kit's corner models and the bias fixture, no layout. Every ngspice run is single-threaded and the levels of buf_x1 come from a fixed-point iteration limited to eight runs. cmos2fscl is driven at 0 V and VDD and drives a buf_x1. fscl2cmos is driven at buf_x1's own levels at each point. The VDD current of each cell is taken on a supply of its own, so the fixture and the buf_x1 load are not counted in it. The inverter's threshold is the gate voltage at which a copy of XIN with its drain at VDD carries 0.1 uA a square.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - At
     - Result
   * - cmos2fscl swing (mV)
     - at least 400
     - 539
     - slow_3p00V_125C, -40 C
     - met
   * - cmos2fscl level margin to 1.85 V and 2.10 V (mV)
     - at least 0
     - 121
     - slow_3p00V_125C, -40 C
     - met
   * - cmos2fscl spread of the VDD current (%)
     - at most 5
     - 0.050
     - slow_3p00V_125C, 125 C
     - met
   * - cmos2fscl distance from the DC level at the end of the window (% of swing)
     - at most 5
     - 1.08
     - slow_3p00V_125C, 125 C, Y_N, A rising in 50 ps, 40 fF
     - met
   * - fscl2cmos distance of Y from its rail (% of VDD)
     - at most 10
     - 2e-05
     - fast_3p60V_m40C, 125 C
     - met
   * - fscl2cmos spread of the VDD current (%)
     - at most 5
     - 0.003
     - fast_3p60V_m40C, 125 C
     - met
   * - fscl2cmos Z low under the inverter NMOS threshold (mV)
     - above 0
     - 362
     - fast_3p60V_m40C, 125 C
     - met

The level margin is the lesser of VL's distance under the greatest 0 and VH's distance over the least 1 that buf_x1 accepts. The input threshold is the value of A at which Y = Y_N in a DC sweep of A in steps of a thousandth of VDD.

The settling check drives cmos2fscl alone from DC into each edge of A, with a capacitor on each output as in the characteriser. The edges take 50 and 2500 ps from 20 % to 80 %, and the loads are 1, 4, 10, 20 and 40 fF. The distance of each output from its DC level is taken in percent of that output's swing at the end of a window that opens when the edge ends. The window lasts 3 ns at 1 fF and 0.25 ns more for each further fF, which keeps it a quarter of a nanosecond shorter than the characteriser's at every load.

The growth with the load is set by the output section, not by the input. In our scratch runs with a flat 3 ns, cmos2fscl ended up to 1.0 % away at 4 fF, 4.0 % at 10 fF, 11 % at 20 fF and 26 % at 40 fF, and buf_x1 itself ended 20 % away at 40 fF (typical corner, 27 C).

The delays are a guide. cmos2fscl's run from A at VDD/2 with edges of 100 ps to Y = Y_N, and fscl2cmos's from A = A_N with edges of 50 ps to Y at VDD/2, loaded by a copy of its own inverter.

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - REF (V)
     - Threshold (V)
     - Divider (uA)
     - VH (V)
     - VL (V)
     - buf_x1 VH / VL (V)
     - Swing (mV)
     - Load swing (mV)
     - Tail A low / high (uA)
     - VDD current (uA)
     - Spread (%)
     - Delay rise / fall (ps)
     - REF kick (mV)
     - Settling (%)
   * - typ_3p30V_27C
     - -40
     - 1.588
     - 1.817
     - 11.36
     - 2.227
     - 1.683
     - 2.227 / 1.659
     - 543
     - 568
     - 19.57 / 20.25
     - 56.97
     - 0.011
     - 61 / 274
     - 150
     - 0.34
   * - typ_3p30V_27C
     - 27
     - 1.622
     - 1.894
     - 9.24
     - 2.295
     - 1.683
     - 2.295 / 1.655
     - 612
     - 640
     - 19.58 / 20.18
     - 54.68
     - 0.012
     - 77 / 285
     - 155
     - 0.58
   * - typ_3p30V_27C
     - 125
     - 1.658
     - 1.992
     - 7.54
     - 2.394
     - 1.679
     - 2.394 / 1.643
     - 715
     - 751
     - 19.54 / 20.11
     - 52.71
     - 0.015
     - 116 / 305
     - 161
     - 1.07
   * - slow_3p00V_125C
     - -40
     - 1.439
     - 1.677
     - 6.95
     - 2.221
     - 1.682
     - 2.221 / 1.642
     - 539
     - 579
     - 19.19 / 20.14
     - 51.74
     - 0.023
     - 65 / 304
     - 154
     - 0.36
   * - slow_3p00V_125C
     - 27
     - 1.469
     - 1.750
     - 5.81
     - 2.286
     - 1.686
     - 2.286 / 1.636
     - 600
     - 650
     - 19.12 / 20.08
     - 50.33
     - 0.030
     - 82 / 311
     - 159
     - 0.58
   * - slow_3p00V_125C
     - 125
     - 1.501
     - 1.844
     - 4.97
     - 2.370
     - 1.691
     - 2.370 / 1.620
     - 680
     - 751
     - 18.95 / 20.00
     - 48.69
     - 0.050
     - 118 / 328
     - 162
     - 1.08
   * - fast_3p60V_m40C
     - -40
     - 1.733
     - 1.953
     - 17.04
     - 2.224
     - 1.683
     - 2.224 / 1.668
     - 541
     - 557
     - 19.82 / 20.32
     - 63.36
     - 0.006
     - 62 / 244
     - 146
     - 0.30
   * - fast_3p60V_m40C
     - 27
     - 1.772
     - 2.036
     - 13.64
     - 2.292
     - 1.682
     - 2.292 / 1.665
     - 610
     - 627
     - 19.84 / 20.26
     - 59.77
     - 0.006
     - 84 / 257
     - 151
     - 0.52
   * - fast_3p60V_m40C
     - 125
     - 1.811
     - 2.136
     - 10.81
     - 2.393
     - 1.675
     - 2.393 / 1.655
     - 718
     - 738
     - 19.84 / 20.19
     - 56.73
     - 0.006
     - 136 / 281
     - 158
     - 1.01

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - Input VH / VL (V)
     - VDD - Y high (uV)
     - Y low (uV)
     - Rail error (%)
     - Z low (uV)
     - XIN threshold (V)
     - XIN current (pA)
     - VDD current (uA)
     - Spread (%)
     - Delay rise / fall (ps)
   * - typ_3p30V_27C
     - -40
     - 2.227 / 1.659
     - 0.00
     - 0.00
     - 1.9e-09
     - 0.00
     - 0.572
     - 0.0
     - 40.93
     - 0.000
     - 1047 / 1025
   * - typ_3p30V_27C
     - 27
     - 2.295 / 1.655
     - 0.00
     - 0.00
     - 2.5e-08
     - 0.04
     - 0.529
     - 0.1
     - 40.90
     - 0.000
     - 1111 / 1083
   * - typ_3p30V_27C
     - 125
     - 2.394 / 1.643
     - 0.11
     - 0.23
     - 7.1e-06
     - 1.12
     - 0.444
     - 41.0
     - 40.91
     - 0.001
     - 1193 / 1176
   * - slow_3p00V_125C
     - -40
     - 2.221 / 1.642
     - 0.00
     - 0.00
     - 1.3e-10
     - 0.00
     - 0.651
     - 0.0
     - 40.36
     - 0.000
     - 1036 / 968
   * - slow_3p00V_125C
     - 27
     - 2.286 / 1.636
     - 0.00
     - 0.00
     - 2.3e-09
     - 0.04
     - 0.609
     - 0.0
     - 40.36
     - 0.000
     - 1097 / 1027
   * - slow_3p00V_125C
     - 125
     - 2.370 / 1.620
     - 0.03
     - 0.09
     - 3.1e-06
     - 0.61
     - 0.525
     - 8.5
     - 40.37
     - 0.000
     - 1187 / 1123
   * - fast_3p60V_m40C
     - -40
     - 2.224 / 1.668
     - 0.00
     - 0.00
     - 1e-07
     - 0.02
     - 0.492
     - 0.0
     - 41.52
     - 0.000
     - 1051 / 1094
   * - fast_3p60V_m40C
     - 27
     - 2.292 / 1.665
     - 0.00
     - 0.01
     - 3.8e-07
     - 0.10
     - 0.449
     - 1.1
     - 41.45
     - 0.000
     - 1119 / 1148
   * - fast_3p60V_m40C
     - 125
     - 2.393 / 1.655
     - 0.42
     - 0.71
     - 2e-05
     - 3.50
     - 0.362
     - 201.4
     - 41.43
     - 0.003
     - 1191 / 1239

Not covered
-----------

* Layout. These are schematic figures, without the wiring of either cell or of its neighbours.
* Restoration of cmos2fscl. Its input is a CMOS level, not an FSCL pair, so the ratio of the restoration row does not apply. The DC sweep of A gives only the threshold.
* Transient supply current. The spread is a DC figure, and fscl2cmos draws switching current by design.
