Crossings of the ranges
=======================

The shortest bench of each block ran once outside CI at the crossings that the specification's ranges allow (``make crossings``, which runs scripts/crossings.sh on the corners of scripts/crossings.toml). The law bench stands for the core, the judge bench for the test path, and the supply bench for the bias. All figures are from the schematic, one run each, without mismatch. The judge bench keeps its core stand-ins at their tt values (1.7 uA string current, 0.987 V replica gate, C6 at 20 kOhm and 0.86 V), so at a crossing it tests the test path's own devices only.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Range (dB)
     - Gain at top (dB)
     - Bandwidth (MHz)
     - Top vctrl (V)
     - Judge wrong bits
     - Supply (uA)
   * - ff, 85 C, 1.08 V, bcs
     - 66.8
     - 36.7
     - 28.5
     - 0.836
     - 0
     - 248.5
   * - ff, -40 C, 1.32 V, bcs
     - 66.7
     - 51.6
     - 28.2
     - 1.163
     - 0
     - 248.3
   * - sf, 27 C, 1.2 V
     - 66.6
     - 44.2
     - 27.3
     - 1.040
     - 0
     - 247.3
   * - fs, 27 C, 1.2 V
     - 67.6
     - 44.1
     - 27.2
     - 0.936
     - 0
     - 248.8
   * - ss, 27 C, 1.08 V, bcs
     - 66.4
     - 41.4
     - 29.4
     - 0.853
     - 0
     - 243.2

No block stopped working and no row was missed at a crossing, so no case was added as a row. The whole circuit, the noise and the compression benches did not run at the crossings.
