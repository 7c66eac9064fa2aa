buf_x1 at schematic level
=========================

Made by ``benches/sizing/buf_x1.py`` on 2026-12-19 from ``cells/buf_x1/buf_x1.cdl`` with the bias fixture of ``signoff/dustack.toml``, ngspice and the kit's corner models, no layout.
The ratio is the operating swing over the input span between the outputs -0.8 and +0.8 of the swing.
The half-curve column is the figure that a bench measuring only from +0.1 to +0.9 of the swing would report.
The VL-side load carries Iss2 - Iss1 = 2.5 uA by design. Delays are per stage of a chain, without wiring.

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - VH (V)
     - VL (V)
     - Swing (mV)
     - Ratio
     - Half-curve
     - VL load (uA)
     - VDD current with the fixture (uA)
     - fo1 (ps)
     - fo5 (ps)
   * - typ_3p30V_27C
     - -40
     - 2.227
     - 1.659
     - 568
     - 2.06
     - 3.71
     - 2.84
     - 86.1
     - 172
     - 629
   * - typ_3p30V_27C
     - 27
     - 2.295
     - 1.655
     - 640
     - 1.86
     - 3.35
     - 2.77
     - 85.8
     - 200
     - 727
   * - typ_3p30V_27C
     - 125
     - 2.394
     - 1.643
     - 751
     - 1.69
     - 3.03
     - 2.71
     - 85.5
     - 244
     - 876
   * - slow_3p00V_125C
     - -40
     - 2.221
     - 1.642
     - 579
     - 2.05
     - 3.71
     - 2.59
     - 85.0
     - 175
     - 631
   * - slow_3p00V_125C
     - 27
     - 2.286
     - 1.636
     - 650
     - 1.86
     - 3.34
     - 2.54
     - 84.6
     - 204
     - 728
   * - slow_3p00V_125C
     - 125
     - 2.370
     - 1.620
     - 751
     - 1.66
     - 2.97
     - 2.48
     - 83.8
     - 248
     - 870
   * - fast_3p60V_m40C
     - -40
     - 2.224
     - 1.668
     - 557
     - 2.05
     - 3.70
     - 3.08
     - 87.0
     - 169
     - 628
   * - fast_3p60V_m40C
     - 27
     - 2.292
     - 1.665
     - 627
     - 1.86
     - 3.34
     - 2.99
     - 86.7
     - 197
     - 726
   * - fast_3p60V_m40C
     - 125
     - 2.393
     - 1.655
     - 738
     - 1.69
     - 3.03
     - 2.91
     - 86.4
     - 242
     - 878
