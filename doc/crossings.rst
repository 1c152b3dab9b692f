Crossings of the ranges
=======================

Besides the four sign-off corners, the specification's ranges allow crossings of process, temperature, supply and passives that no corner covers. The benches of each block ran once at each of eleven crossings, outside CI, with the configuration of ``make crossings`` (scripts/crossings.toml, which adds these corners to signoff/vga.toml). The core is its merged extraction, as in CI, and the test path, bias string and logic cells are schematic. There is one run at each crossing without mismatch, and mismatch samples where a section says so.

The first seven crossings are those of the second build: the law, noise and compression benches ran there on commit c030676 and the model bench on commit d60c9fb, whose core and blocks are those of this build, and the string and enable-drop benches on commit 51bd3e7 (string and enable-drop figures unchanged by this build's test path, which changed only the judge). Four crossings came with the third build, ss with bcs passives at -40 C and at 85 C and ff with wcs passives at 85 C and at -40 C, because the sign-off corners pair ss with wcs and ff with bcs, where the passives cancel part of the process and temperature shift; every bench of every block ran at those four on commit 3c73643. The judge, its reference and the comparator changed in the third build, so their benches ran at all eleven crossings on the third build's test path (section "Judge").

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
   * - ss, -40 C, 1.08 V, bcs
     - 65.5
     - 46.1
     - 22.4
     - 0.893
     - 6.46
     - 580
     - 272.2
   * - ss, 85 C, 1.08 V, bcs
     - 65.8
     - 34.8
     - 20.6
     - 0.825
     - 11.97
     - 449
     - 274.4
   * - ff, 85 C, 1.32 V, wcs
     - 66.9
     - 40.5
     - 18.4
     - 1.099
     - 9.31
     - 616
     - 284.5
   * - ff, -40 C, 1.32 V, wcs
     - 66.4
     - 51.5
     - 20.3
     - 1.162
     - 5.56
     - 760
     - 282.7

Every row of the core holds at every crossing. The noise is the tightest: 11.97 nV/rtHz at ss, 85 C, 1.08 V with bcs passives, 0.2% under the 12 nV/rtHz limit, and 11.90 nV/rtHz at ff, 85 C, 1.08 V with bcs passives (on the extracted core; the specification sets noise on the schematic). The gain at the top is lowest at those two hot, low-supply crossings (34.8 dB, 2.8 dB over its limit), which have the least headroom for the load resistors.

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
   * - ss, -40 C, 1.08 V, bcs
     - 0.0023
     - 0.0050
     - 0.0002
     - 0.286
   * - ss, 85 C, 1.08 V, bcs
     - 0.0017
     - 0.0018
     - 0.0009
     - 0.271
   * - ff, 85 C, 1.32 V, wcs
     - 0.0003
     - 0.0003
     - 0.001
     - 0.194
   * - ff, -40 C, 1.32 V, wcs
     - 0.00008
     - 0.0052
     - 0.001
     - 0.206

All three hold at every crossing with wide margins (limits 1 mV, 2 uA, 0.1 mV and 0.5 dB). The whole-circuit and near-edge benches did not run at the crossings, since each takes 5 to 7 CPU-minutes a run.

String source
-------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - String source margin (mV)
     - Source minus sink (%)
     - Replica V_ocm (mV)
   * - ff, 85 C, 1.08 V, bcs
     - 34.5
     - +0.61
     - +0.20
   * - ff, -40 C, 1.32 V, bcs
     - -11.7
     - -1.35
     - -0.36
   * - sf, 27 C, 1.2 V
     - -31.7
     - -0.92
     - -0.28
   * - fs, 27 C, 1.2 V
     - 70.8
     - +0.17
     - +0.05
   * - ss, 27 C, 1.08 V, bcs
     - 35.9
     - -0.06
     - -0.02
   * - sf, -40 C, 1.32 V
     - -59.7
     - -4.01
     - -1.14
   * - fs, -40 C, 1.32 V
     - 40.4
     - -0.90
     - -0.24
   * - ss, -40 C, 1.08 V, bcs
     - 15.5
     - -1.13
     - -0.33
   * - ss, 85 C, 1.08 V, bcs
     - 45.8
     - +0.45
     - +0.15
   * - ff, 85 C, 1.32 V, wcs
     - 8.0
     - +0.21
     - +0.08
   * - ff, -40 C, 1.32 V, wcs
     - -15.3
     - -1.41
     - -0.37

The string source is short of its saturation voltage plus 50 mV at four crossings: ff, -40 C, 1.32 V with bcs passives (-11.7 mV) and with wcs passives (-15.3 mV), sf, 27 C, 1.2 V (-31.7 mV) and sf, -40 C, 1.32 V (-59.7 mV). There the source delivers up to 4% less than its sink, and the replica V_ocm moves by up to 1.14 mV. The source needs vdd minus V_G0 of at least its saturation voltage plus 50 mV. V_G0 follows the NMOS threshold at the cascade's common mode and is highest where the NMOS is slow and the supply high (1.208 V at sf, -40 C, 1.32 V, where vdd minus V_G0 is 112 mV). Two designs were tried (design failures, "String current lost under the string" and "String source short of headroom at the crossings"). A 50u/10u source gave 0.125 V against its 0.109 V saturation voltage at ss_cold. Moving the threshold taps to a string of their own and running a 300u/5u source in deep weak inversion, where its saturation voltage is about 4 kT/q, gave 11 to 43 mV of margin at the four sign-off corners. A PMOS source in weak inversion still needs about 80 mV (4 kT/q) at -40 C plus the 50 mV margin, more than the 112 mV that sf, -40 C, 1.32 V leaves, so no PMOS source between vdd and the string meets the margin there. Meeting it would need the string referred to a node above V_G0, which changes the architecture; it stays in signoff/pending as string_source_crossings.

Judge
-----

The judge bench (extracted core, schematic test path) ran at every crossing on commit 9e7faae, with its deck on the trapezoidal rule at reltol 1e-4, and gave the wrong bits and edge errors in the table, with no run stopping on its time step. Before that it ran under gear on the third build's test path: at the first seven on commit 2aaef80, at ss, -40 C, 1.08 V with bcs passives on 24e282b, whose circuits and benches are those of 2aaef80, and at the other three new ones on commit 3c73643, which differs from them only in the reference's HBT self-heating (under 0.1 K of heating in any unit) and in the judge bench's gmin (1e-10 S, which moved the flips of a bench of the test path's blocks by under 0.01 dB). The reference, reference loop and comparator benches ran at every crossing on commit 3c73643, and their columns come from those runs. Edge errors are the worst phase of each edge in dB from the edge, positive above it; the limit on judge_edge_error is 1.0 dB and the design aims at 0.8 dB.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Wrong bits
     - Lower edge (dB)
     - Upper edge (dB)
     - Comparator pair headroom (mV)
     - Reference current after start-up (uA)
     - Reference settling (%)
     - Reference mirror / amplifier headroom (mV)
     - Reference loop phase margin (deg)
   * - ff, 85 C, 1.08 V, bcs
     - 0
     - +0.257
     - +0.280
     - 183.0
     - 4.79
     - 0
     - 335 / 114
     - 68.1
   * - ff, -40 C, 1.32 V, bcs
     - 0
     - -0.045
     - -0.195
     - 307.7
     - 4.90
     - 0
     - 453 / 289
     - 61.5
   * - sf, 27 C, 1.2 V
     - 0
     - +0.066
     - -0.207
     - 320.9
     - 4.37
     - 0
     - 391 / 174
     - 65.3
   * - fs, 27 C, 1.2 V
     - 0
     - -0.039
     - -0.148
     - 202.7
     - 4.39
     - 0
     - 396 / 195
     - 64.7
   * - ss, 27 C, 1.08 V, bcs
     - 0
     - +0.131
     - -0.068
     - 262.1
     - 4.82
     - 0
     - 208 / 117
     - 66.8
   * - sf, -40 C, 1.32 V
     - 0
     - -0.133
     - -0.319
     - 389.3
     - 4.41
     - 0
     - 454 / 265
     - 61.5
   * - fs, -40 C, 1.32 V
     - 0
     - -0.103
     - -0.348
     - 270.8
     - 4.42
     - 0
     - 454 / 286
     - 60.6
   * - ss, -40 C, 1.08 V, bcs
     - 0
     - +0.028
     - -0.227
     - 312.1
     - 4.86
     - 0
     - 192 / 64
     - 63.5
   * - ss, 85 C, 1.08 V, bcs
     - 0
     - +0.294
     - +0.165
     - 222.4
     - 4.77
     - 0
     - 227 / 71
     - 69.0
   * - ff, 85 C, 1.32 V, wcs
     - 0
     - +0.054
     - +0.091
     - 224.1
     - 3.98
     - 0
     - 577 / 144
     - 66.1
   * - ff, -40 C, 1.32 V, wcs
     - 0
     - -0.119
     - -0.304
     - 308.7
     - 4.05
     - 0
     - 454 / 290
     - 59.5

No crossing gives a wrong bit, and the worst edge sits 0.348 dB from its window edge, at fs, -40 C, 1.32 V (0.324 dB there under gear), against the 1.0 dB limit and the 0.8 dB aim. The two crossings that the review of the second build ran went from 1.430 dB (ss, -40 C, 1.08 V, bcs) and 1.347 dB (ff, 85 C, 1.32 V, wcs) before this build (judge bench on b11d8ce) to 0.227 and 0.091 dB. The three worst crossings lie within 0.044 dB of each other (fs and sf at -40 C and 1.32 V, and ff at -40 C and 1.32 V with wcs passives), all on the upper edge and below it; the upper flips sit lowest at -40 C, as at ss_cold among the corners.

Each comparator input pair keeps at least 183 mV over its saturation voltage (ff, 85 C, 1.08 V, bcs), the reference starts and settles at every crossing (within the printed resolution 12 us after ten rises, ss, -40 C, 1.08 V with bcs passives included, where the plan asked for 0.04% at the first release of reset), its amplifier keeps at least 64 mV of headroom (ss, -40 C, 1.08 V, bcs) and its loop at least 59.6 degrees of phase margin (ff, -40 C, 1.32 V, wcs).

Under mismatch, four fixed-seed samples ran at the crossing of the review's mismatch run and at the worst crossings (``signoff sim scripts/crossings.toml judge --corner C --samples 4``, outside CI). None gives a wrong bit. These samples ran under gear and were not repeated with the trapezoidal rule.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Nominal (dB)
     - Samples 1 to 4 (dB)
     - Commit
   * - ff, 85 C, 1.32 V, wcs
     - 0.108
     - 0.256, 0.239, 0.340, 0.218
     - 5229c00
   * - ff, -40 C, 1.32 V, wcs
     - 0.318
     - 0.225, 0.238, 0.277, 0.201
     - 712693b
   * - fs, -40 C, 1.32 V
     - 0.324
     - 0.256, 0.279, 0.225, 0.150
     - 712693b

The circuits and benches of 5229c00 and 712693b are those of 2aaef80. At ff, 85 C, 1.32 V with wcs passives the same four samples gave 3, 16, 16 and 5 wrong bits before this build.
