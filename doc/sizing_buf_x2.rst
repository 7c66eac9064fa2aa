buf_x2 at schematic level
=========================

Made by ``benches/sizing/buf_x2.py`` on 2026-12-21 from ``cells/buf_x2/buf_x2.cdl`` and ``cells/buf_x1/buf_x1.cdl`` with the bias fixture of ``signoff/dustack.toml``, ngspice and the kit's corner models, no layout. Each level is the fixed point of the cell driven by its own levels. The VL-side load carries 2 (Iss2 - Iss1) = 5.0 uA by design. Delays are per stage of a chain of buf_x2, without wiring.

Over the nine points VH spans 173 mV and VL 48 mV, and buf_x2's levels lie at most 0.000 mV from buf_x1's.

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - VH (V)
     - VL (V)
     - VH - buf_x1's (mV)
     - VL - buf_x1's (mV)
     - Swing (mV)
     - Ratio
     - VL load (uA)
     - VDD current with the fixture (uA)
     - fo1 (ps)
     - fo5 (ps)
   * - typ_3p30V_27C
     - -40
     - 2.227
     - 1.659
     - 0.000
     - 0.000
     - 568
     - 2.06
     - 5.68
     - 91.2
     - 172
     - 629
   * - typ_3p30V_27C
     - 27
     - 2.295
     - 1.655
     - 0.000
     - 0.000
     - 640
     - 1.86
     - 5.55
     - 90.9
     - 200
     - 727
   * - typ_3p30V_27C
     - 125
     - 2.394
     - 1.643
     - 0.000
     - 0.000
     - 751
     - 1.69
     - 5.42
     - 90.4
     - 244
     - 877
   * - slow_3p00V_125C
     - -40
     - 2.221
     - 1.642
     - 0.000
     - 0.000
     - 579
     - 2.05
     - 5.18
     - 89.6
     - 175
     - 631
   * - slow_3p00V_125C
     - 27
     - 2.286
     - 1.636
     - 0.000
     - 0.000
     - 650
     - 1.86
     - 5.07
     - 89.0
     - 204
     - 728
   * - slow_3p00V_125C
     - 125
     - 2.370
     - 1.620
     - 0.000
     - 0.000
     - 751
     - 1.66
     - 4.97
     - 87.5
     - 248
     - 870
   * - fast_3p60V_m40C
     - -40
     - 2.224
     - 1.668
     - 0.000
     - 0.000
     - 557
     - 2.05
     - 6.16
     - 92.6
     - 169
     - 628
   * - fast_3p60V_m40C
     - 27
     - 2.292
     - 1.665
     - 0.000
     - 0.000
     - 627
     - 1.86
     - 5.98
     - 92.2
     - 197
     - 726
   * - fast_3p60V_m40C
     - 125
     - 2.393
     - 1.655
     - 0.000
     - 0.000
     - 738
     - 1.69
     - 5.82
     - 91.8
     - 242
     - 879
