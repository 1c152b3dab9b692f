Crossings of the ranges
=======================

Besides the four sign-off corners, the specification's ranges allow crossings of process, temperature, supply and passives that no corner covers. The benches of each block ran once at seven of them, outside CI, with the configuration of ``make crossings`` (scripts/crossings.toml, which adds these corners to signoff/vga.toml). The law, noise and compression benches ran on commit c030676 and the model bench on commit d60c9fb, whose core and blocks are those of the final design. The test path changed after them (the mux switches and the detector bias), so the judge, supply, string and enable-drop benches ran again on commit 51bd3e7, whose circuits and benches are those of 8e53f9a. The core is its merged extraction, as in CI, and the test path, bias string and logic cells are schematic. There is one run at each crossing, without mismatch.

Gain core
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Range (dB)
     - Gain at top (dB)
     - Bandwidth (MHz)
     - Top vctrl (V)
     - Noise (nV/rtHz)
     - OP1dB (mVpp)
     - Supply (uA)
   * - ff, 85 C, 1.08 V, bcs
     - 66.8
     - 34.8
     - 20.7
     - 0.837
     - 11.90
     - 449
     - 279.2
   * - ff, -40 C, 1.32 V, bcs
     - 67.3
     - 50.0
     - 21.4
     - 1.163
     - 5.95
     - 609
     - 279.3
   * - sf, 27 C, 1.2 V
     - 66.5
     - 42.3
     - 20.3
     - 1.041
     - 8.04
     - 580
     - 278.3
   * - fs, 27 C, 1.2 V
     - 66.9
     - 42.1
     - 20.3
     - 0.937
     - 8.02
     - 586
     - 279.5
   * - ss, 27 C, 1.08 V, bcs
     - 67.0
     - 39.8
     - 21.4
     - 0.853
     - 8.94
     - 512
     - 274.0
   * - sf, -40 C, 1.32 V
     - 65.9
     - 51.2
     - 20.6
     - 1.209
     - 5.75
     - 690
     - 278.1
   * - fs, -40 C, 1.32 V
     - 67.1
     - 50.8
     - 20.6
     - 1.107
     - 5.73
     - 701
     - 279.5

Every row of the core holds at every crossing. The noise is the tightest: 11.90 nV/rtHz at ff, 85 C, 1.08 V with bcs passives, 0.9% under the 12 nV/rtHz limit (on the extracted core; the specification sets noise on the schematic). The gain at the top there is 34.8 dB, 2.8 dB over its limit, because the hot, fast and low-supply corner has the least headroom for the load resistors.

Enable drop and model
---------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bridge minus vctrl after the drop (mV)
     - Test path current after the drop (uA)
     - Bridge line at the end of a step's reset (mV)
     - Model against the extracted core (dB)
   * - ff, 85 C, 1.08 V, bcs
     - 0.0004
     - 0.0027
     - 0.0006
     - 0.269
   * - ff, -40 C, 1.32 V, bcs
     - 0.0001
     - 0.0038
     - 0.002
     - 0.273
   * - sf, 27 C, 1.2 V
     - 0.0001
     - 0.0067
     - 0.0000
     - 0.239
   * - fs, 27 C, 1.2 V
     - 0.00005
     - 0.0064
     - 0.0004
     - 0.237
   * - ss, 27 C, 1.08 V, bcs
     - 0.0009
     - 0.0054
     - 0.0004
     - 0.280
   * - sf, -40 C, 1.32 V
     - 0.000001
     - 0.0079
     - 0.001
     - 0.247
   * - fs, -40 C, 1.32 V
     - 0.00001
     - 0.0052
     - 0.001
     - 0.242

All three hold at every crossing with wide margins (limits 1 mV, 2 uA, 0.1 mV and 0.5 dB). The whole-circuit and near-edge benches did not run at the crossings, since each takes 5 to 7 CPU-minutes a run.

Test path
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - String source margin (mV)
     - Source minus sink (%)
     - Replica V_ocm (mV)
     - Judge wrong bits
     - Judge edge error (dB)
   * - ff, 85 C, 1.08 V, bcs
     - 34.5
     - +0.61
     - +0.20
     - 0
     - 0.676
   * - ff, -40 C, 1.32 V, bcs
     - -11.7
     - -1.35
     - -0.36
     - 0
     - 0.319
   * - sf, 27 C, 1.2 V
     - -31.7
     - -0.92
     - -0.28
     - 0
     - 0.111
   * - fs, 27 C, 1.2 V
     - 70.8
     - +0.17
     - +0.05
     - 0
     - 0.098
   * - ss, 27 C, 1.08 V, bcs
     - 35.9
     - -0.06
     - -0.02
     - 0
     - 1.067
   * - sf, -40 C, 1.32 V
     - -59.7
     - -4.01
     - -1.14
     - 0
     - 0.073
   * - fs, -40 C, 1.32 V
     - 40.4
     - -0.90
     - -0.24
     - 0
     - 0.217

Two blocks fall short at a crossing, and both are listed in signoff/pending.

The judge columns are from the run on 51bd3e7, after the detector bias moved from 70 to 120 mV under vdd (review row 23) and the judge bench began with the sequencer's warm-up. On c030676 the judge failed at ff, 85 C, 1.08 V with bcs passives: a tone 1.5 dB inside the upper edge (190 mVpp) read as a fail at four of the eight tone phases, because the comparator's first stage was in triode and the reference detector's PMOS clamps leaked. It now gives no wrong bit there and its worst edge sits 0.676 dB from the window edge. At ss, 27 C, 1.08 V with bcs passives the worst edge sits 1.067 dB from the window edge (1.044 dB on c030676), just over the 1.0 dB budget, with no wrong bit. Both edges are low there by about 1 dB, most of it because the thresholds follow the rppd sheet resistance, whose fix (thresholds set from a voltage across a matched rppd) is not built.

The string source is short of its saturation voltage plus 50 mV at three crossings: ff, -40 C, 1.32 V (-11.7 mV), sf, 27 C, 1.2 V (-31.7 mV) and sf, -40 C, 1.32 V (-59.7 mV). There the source delivers up to 4% less than its sink, and the replica V_ocm moves by up to 1.14 mV. The source needs vdd minus V_G0 of at least its saturation voltage plus 50 mV. V_G0 follows the NMOS threshold at the cascade's common mode and is highest where the NMOS is slow and the supply high (1.208 V at sf, -40 C, 1.32 V, where vdd minus V_G0 is 112 mV). Two designs were tried (design failures, "String current lost under the string" and "String source short of headroom at the crossings"). A 50u/10u source gave 0.125 V against its 0.109 V saturation voltage at ss_cold. Moving the threshold taps to a string of their own and running a 300u/5u source in deep weak inversion, where its saturation voltage is about 4 kT/q, gave 11 to 43 mV of margin at the four sign-off corners. A PMOS source in weak inversion still needs about 80 mV (4 kT/q) at -40 C plus the 50 mV margin, more than the 112 mV that sf, -40 C, 1.32 V leaves, so no PMOS source between vdd and the string meets the margin there. Meeting it would need the string referred to a node above V_G0, which changes the architecture.
