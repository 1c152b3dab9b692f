Judge notes
===========

The judging half of the test path has its own threshold string (test_threshold), two follower detectors built as copies of each other up to their gates (test_peak), and the offset-stored comparator. The judge bench runs them on the real core at each corner. Figures here are from the schematic at tt unless a corner is named.

Threshold string
----------------

Four 1 uA units of the test bias diode feed an NMOS mirror that sinks 4 uA through an rppd string hung from vdd. The drop from vdd to base copies C6's load drop (rppd times an iref mirror), so the reference followers see about the common mode of outp and outn. A tap 70 mV under vdd biases the detector gates. The string is off while ten is low.

.. list-table::
   :header-rows: 1

   * - Node
     - Level at tt
     - Use
   * - det_bias
     - vdd - 70 mV
     - detector gates, through the coupling resistors and the clamps
   * - base
     - vdd - 0.36 V
     - reference follower inputs during rst
   * - thl_p, thl_n
     - base +/- one lower unit
     - lower threshold
   * - thu_p, thu_n
     - base +/- one lower and one upper unit
     - upper threshold

The unit lengths (unit_len, upper_len) were set from the flip levels at tt. The upper unit is longer than the lower one because the detector responds more to a sine than to the DC difference of the same mean square at the upper edge.

Design failures
---------------

Thresholds lost with the DAC string
   Moving the threshold taps out of the DAC string left base, thl_p and the old threshold ends without thresholds. The new string takes its current from the test bias, away from the DAC source's headroom.

Tone phase stored at the release of rst
   The clamp holds the signal detector's coupling node during rst, so the tone's value at the release is stored on the coupling caps. With 2 MOhm and 3.3 pF it decayed with 6.6 us and 9% was left at the lower strobe. The coupling resistors are now 330 kOhm (1.1 us at tt, 1.5 us at wcs), so the lower strobe comes more than ten time constants after the release.

Follower gain scaled into the taps
   The thresholds assumed the signal followers' gain at tt. The reference detector now has copies of the signal followers and coupling caps in front of it. Its gates float after rst, so the caps store the followers' offset, and the threshold steps reach the gates through the same gain and the same capacitive divider as the tone. Dummy rhigh resistors give the floating gates the signal side's parasitic capacitance.

Phase error from the detector ripple
   The first run on the core still moved the flip levels by +/- 0.6 dB with the tone phase, with a period of 180 degrees. The strobe comes a whole number of tone periods after the release of rst, so it samples the 2 MHz detector ripple at a phase set by the tone. The hold capacitors went from 1 to 2 pF and the comparator's differential capacitors from 0.73 to 1.44 pF. The comparator poles (0.6 us) still settle about six times over within the 4 us of rst.

Judge bench
-----------

The bench (benches/judge_bench.py with benches/judge.sp) instantiates vga_core and test_path. The tone and C6's offset enter as differential currents into outp and outn, scaled by the output impedance that an AC analysis finds first, so they see the core's own output impedance with 100 fF and the followers on each output. Each step's level is a least-squares sine fit at 1 MHz to the simulator's own time points over the whole periods before each strobe.

The first run has 33 steps: four levels 1.5 dB either side of each edge at eight tone phases, and one step with a 17 mV differential offset at C6's output. It gives the bits, the currents and, for every edge and phase, the flip level where the comparator's second-stage input crosses zero (a line in level squared through the two steps that bracket the edge). Probe steps then check the worst flip level of each edge with decisions 0.1 dB apart, moving 0.1 dB at a time, at most three times. An edge whose worst flip level is still not bracketed after that prints no judge_edge_error_db, only judge_edge_estimate_db (from the analog values) and judge_edge_undecided, so the row on it is not measured and fails. In a probe step the tone changes from the lower probe to the upper probe one clock after the lower strobe, with the same phase, which leaves 15.5 us for the detector to settle.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - wrong_decisions
     - wrong bits in the 33 steps
   * - judge_edge_error_db
     - worst distance of a flip level from its window edge
   * - lower_edge_error_db, upper_edge_error_db
     - each edge's worst signed error (positive when the flip lies above the edge)
   * - flip_interpolation_db
     - largest difference between a checked flip level and its estimate
   * - itest_path_ua, idle_path_na
     - test path supply current with ten high, and 25 us after ten falls
   * - mux_leak_na
     - vctrl pin current with ten low
