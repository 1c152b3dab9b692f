Judge notes
===========

The judging half of the test path has its own threshold string (test_threshold), two follower detectors built as copies of each other up to their gates (test_peak), and the offset-stored comparator. The judge bench runs them on the extracted core at each corner, with the test path schematic. Figures here are from that bench, or from operating points of the test-path cells alone (schematic), at tt unless a corner is named, and each section names its run.

Threshold string
----------------

In the second build, four 1 uA units of the test bias diode fed an NMOS mirror that sank 4 uA through an rppd string hung from vdd, so the thresholds followed the rppd sheet. In the third build the string's current comes from the judge reference instead (section "Third build" below); the string itself is as described here, with its unit lengths re-centred. The drop from vdd to base copies C6's load drop (rppd times an iref mirror), so the reference followers see about the common mode of outp and outn. A tap 70 mV under vdd biases the detector gates. The string is off while ten is low.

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

The first run has 17 steps: four levels 1.5 dB either side of each edge at four tone phases 45 degrees apart, and one step with a 17 mV differential offset at C6's output. Up to the third build it had eight phases (33 steps); a phase and the phase 180 degrees on meet the strobe at the same point of the detectors' 2 MHz ripple, and over eight phases at tt and ff_hot each such pair gave flips within 0.03 dB of each other (judge bench on 0e8caa4). Every step holds one constant tone, as the tester does, and every run starts as the sequencer does, with the test path on for 32 clocks (8 us) with tap0 selected and rst held before the first step. With det_bias 70 mV under vdd the first step then read its latch input 27 mV (0.37 dB) off at ss_cold, so the bench ran a whole step ahead of its cases. With det_bias 120 mV under vdd the first step's latch input at ss_cold lies within 3 mV of the seven later steps at the same level (commit d3ee367 with the bench's warm-up), so the bench now reads every step, and the warm-up that it tests is the one of the test. The run gives the bits, the currents and, for every edge and phase, an estimate of the flip level. The estimate is where the latch input (x3p minus x3n, 5 ns ahead of the strobe) crosses zero, on a line in level squared through the two steps that bracket the edge. We read the latch input rather than the second-stage input because the second stage's 0.6 us pole removes most of the 2 MHz detector ripple. At tt the second-stage input still swings the estimates by +/- 0.15 dB with the tone phase, while the latch input agrees with the decisions to within about 0.1 dB.

Probe steps then find the flip level of the worst phase of each edge by decisions. Each round has two steps for every edge under search, at 0.05 dB below and above a centre, with the tone held at the phase under search for the whole step. The upper decision must follow a lower strobe on the same tone, as in the test. With the lower half at the lower edge's level, the upper flip at ff_hot came out 0.14 dB lower. A flip counts as found when a 0 and a 1 lie at most 0.13 dB apart (0.1 dB plus the scatter of the measured levels), and it is their midpoint. After a round that does not bracket it, the next centre comes from the latch input of the bracket's nearer end and its nearest neighbour, on a line in level squared, with the decision threshold taken from the flips already found on that edge. If a round fails on the same side as the one before, the next pair moves at least twice as far.

The estimates of an edge share most of their error, so once some flips of an edge are found, that edge's other estimates move by the mean difference. If another phase then has the larger error by more than 0.1 dB, it is searched next. The bench stops after four rounds. When both ends of the bracket agree with their decisions and the line through the anchor and its neighbour leaves the bracket, which happens where the latch input saturates just beside the flip, the next centre comes from the line through the bracket's ends.

Some runs give no flip level. A flip may lie more than 1.5 dB from its edge, which the bits already show as wrong (a stuck comparator, or swapped thresholds), the latch input may not cross zero between the two bit steps, or decisions may fall with level over more than 0.3 dB. Then the bench prints the bits and currents, names the reason on stderr and prints no judge_edge_error_db, so the row on it fails as not measured. A failed simulation or a step whose measured level is more than 0.3 dB from its target ends the run with exit status 1. Decisions that fall with level over a band of 0.3 dB or less count as found, at the end of the band farther from the edge.

The first run takes a looser truncation error (trtol = 20 and a 100 ns largest step) because the bits lie 1.5 dB from the edges and its estimates only place the probes. It has about 30% fewer time points, and the latch input moves by under 0.05 dB. The probe runs keep the default trtol and a 50 ns largest step. A loose run that stops on a too small time step runs again with the probes' settings, a run at those settings that stops runs once more with abstol 1e-11 and vntol 1e-5, and a run that stops then fails.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - wrong_decisions
     - wrong bits in the bit steps (17 since the third build)
   * - judge_edge_error_db
     - worst distance of a flip level from its window edge
   * - lower_edge_error_db, upper_edge_error_db
     - each edge's worst signed error (positive when the flip lies above the edge)
   * - judge_edge_estimate_db
     - worst distance of an estimated flip level from its edge, from the latch input alone
   * - flip_interpolation_db
     - largest difference between a flip found by decisions and its estimate
   * - flips_by_decision, probe_rounds
     - flip levels found by decisions, and probe runs used
   * - flip_lower_pNNN_mvpp, flip_upper_pNNN_mvpp
     - flip level of each edge at each phase, by decisions where found, else the estimate moved by the edge's mean difference
   * - itest_path_ua, idle_path_na
     - test path supply current with ten high, and 25 us after ten falls
   * - mux_leak_na
     - vctrl pin current with ten low

Edge errors at the corners
--------------------------

The judge bench on the extracted core (test path schematic) gave these flip levels (worst phase of each edge, in dB from the edge) in runs outside CI before commit c030676, and CI on ddcfe85 gave the same judge_edge_error_db at every corner. The limit on judge_edge_error_db is 1.0 dB at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lower edge
     - Upper edge
     - judge_edge_error_db
     - Probe rounds
   * - tt
     - +0.04
     - -0.04
     - 0.04
     - 2
   * - ss_cold
     - -0.26
     - -0.15
     - 0.26
     - 3
   * - ss_hot
     - +0.40
     - +0.44
     - 0.44
     - 2
   * - ff_hot
     - -0.37
     - -0.87
     - 0.87
     - 1

At ff_hot the upper edge keeps only 0.13 dB to the limit. A short run outside CI before commit c030676, on the extracted core with the inner nodes saved, shows three effects there, against tt:

* The thresholds follow rppd. The lower threshold pair is 33.70 mV apart against 35.55 mV at tt, which moves both edges by -0.46 dB.
* The reference detector's floating gates droop. refp minus refn loses 6% between the release of rst and the lower strobe and 9% by the upper strobe, a time constant of about 250 us against more than 30 ms at tt. That moves the lower edge by -0.56 dB and the upper edge by -0.84 dB. About 0.2 nA leaves each gate at 85 C, most likely through the off clamps XMS5 to XMS8.
* The comparator's first stage loses most of its gain. Its outputs sit at 0.86 V, 0.24 V below its gates (the hold nodes, at 1.10 V), so the input pair is nearly out of drain-source voltage and the stage gain falls from 6.4 to 1.25. The latch input then moves 4 mV per dB at the lower edge against 33 mV per dB at tt, so the latch's own offset and kickback count five times as much under mismatch.

The first two add up to -1.0 dB at the lower edge and -1.3 dB at the upper edge. The rest (+0.65 and +0.43 dB) has not been separated. Part of it is the signal coupling's highpass, whose corner moves from 145 to about 245 kHz with bcs rhigh and cap. The flips also move by about +/- 0.15 dB with the tone phase at ff_hot, where the latch input still carries some of the 2 MHz ripple.

At ss_cold the latch input of a step also depends on its place in the run. Levels 0.03 dB apart read 8 mV apart (about 0.1 dB) in two probe runs, so the flips there are good to about 0.1 dB rather than 0.05 dB.


Mismatch at the hot corners
---------------------------

CI runs the judge under mismatch at tt only. The same four fixed-seed samples ran outside CI at ss_hot and ff_hot on commit 618f1b2 (``signoff sim signoff/vga.toml judge --corner C --samples 4``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrong bits in samples 1 to 4
     - Worst edge error by decisions (dB)
   * - ss_hot
     - 0, 0, 0, 0
     - 0.83
   * - ff_hot
     - 0, 0, 0, 15
     - 0.70 (sample 2; samples 1 and 3 found no bracket, sample 4 no flip)

In ff_hot sample 4 both edges moved down by more than 1.5 dB, so the 95 mVpp tone passed at every phase and the 190 mVpp tone failed at six of eight. With the first stage's gain down to about 1.25 at ff_hot, the offsets of the reference followers and of the latch count several times more than at tt. This is open until the first stage, the reference clamps and the thresholds are mended.

Attempts on the hot-corner judge
--------------------------------

Longer clamp PMOS (outside CI, on commit 69f92c1). All four PMOS clamps of test_peak went from l = 0.13 um to 0.5 um to cut the reference nodes' leakage at 85 C. The judge bench gave an edge error of 1.307 dB at tt (0.043 dB before) and 8 wrong bits at ff_hot with no flip level. The larger PMOS gates inject more charge when rst falls, and the floating reference nodes keep their share while the signal side's 330 kOhm returns its own to det_bias within about 1 us, so the clamps must stay minimum on both sides. A T-switch would not help either, because the leak comes from the clamp PMOS itself: det_bias sits 70 mV under vdd, so an off PMOS with its gate at vdd is only 70 mV below its own zero-bias state. The clamps can only be turned off harder with det_bias lower, which is the headroom change of review row 23.

Lower detector bias (outside CI, commit ae29428). At ff_hot the comparator's input pair sat 52 mV from triode (its gates follow the detectors, which sit a follower's Vgs under det_bias, and det_bias was 70 mV under vdd), so the first stage gave a gain of about 1.7 against 6.5 at tt, from operating points of the threshold string, the detectors and the comparator in reset. The PMOS clamps of the reference nodes, with their gates at vdd and their sources at det_bias, were off by only 70 mV. Moving det_bias down by 100 mV (an rppd split of 42 and 34 kOhm) gave 0.303 dB at ff_hot, but the flip search at ss_cold found no bracket for the upper edge, where the comparator's tail keeps only 0.24 V. Moving it by 50 mV (29 and 48 kOhm, base unchanged) keeps the tail at 0.29 V at ss_cold and brings the first stage's gain at ff_hot to about 3.5. The judge bench then gave these worst edge errors, with no wrong bit in any run:

.. list-table::
   :header-rows: 1

   * - Run
     - Before (dB)
     - After (dB)
   * - tt
     - 0.043
     - 0.095
   * - ss_cold
     - 0.256
     - 0.349
   * - ss_hot
     - 0.439
     - 0.454
   * - ff_hot
     - 0.866
     - 0.133
   * - ss_hot, samples 1 to 4
     - 0.83 worst
     - 0.72, 0.43, 0.72, 0.48
   * - ff, 85 C, 1.08 V, bcs
     - 4 wrong bits
     - 0.663
   * - ss, 27 C, 1.08 V, bcs
     - 1.044
     - 1.077

At tt the loose bits run now stops on a too small time step at an upper strobe (ngspice names the iref node), so the bench runs it again with the probes' settings when that happens. The thresholds still follow the rppd sheet resistance, which is most of the 1.077 dB at ss, 27 C, 1.08 V with bcs passives (1.067 dB on 51bd3e7 with the warm-up of the sequencer in the bench).


Third build
-----------

The review of the second build found the judge 1.430 dB from an edge at ss, -40 C, 1.08 V with bcs passives and 1.347 dB at ff, 85 C, 1.32 V with wcs passives, with 3, 16, 16 and 5 wrong bits in four mismatch samples at the second (judge bench outside CI on b11d8ce, before any change of this build). The third build changed four things, each in its own cell, and the judge bench ran on the extracted core with the test path schematic after each.

* Judge reference (test_reference). A Banba current-mode bandgap on npn13G2 forces VBE and VT*ln(8) across rppd units, and a cascoded sink feeds its current to the threshold string, so each threshold is a ratio of rppd units times a bandgap voltage. Its rows (start-up, settling at the first release of reset, off current, mirror and amplifier headroom, loop phase margin) hold at every corner and crossing.
* Comparator (test_comparator). The first stage's loads are PMOS diodes beside sources from a vcm replica, and the second stage takes the gain; its input pair keeps at least 183 mV over vdsat at every corner and crossing.
* Chopper (test_peak, the sequencer's chop). In the 16 clocks before each strobe the selected taps swap between the reference followers at every clock. A 1 mV source in series with XMD4's gate, which moved the lower flip at tt by 0.36 dB before, moves it from -0.028 to -0.037 dB and the upper flip from +0.060 to +0.090 dB (judge bench at tt outside CI on 3c00283, with and without tests/cases/reference_offset_1mv.patch).
* Clamps and followers (test_peak). With thresholds that no longer followed the rppd sheet, the flips moved with the corner: +0.73 and +0.76 dB at ff_hot and about -0.7 dB at the lower edge at ss_cold (judge bench on 0e8caa4), because the floating reference gates kept the charge of the 2 um PMOS clamps (0.36 to 0.63 mV) and the 2 uA followers lost 2.5 to 6.9% of the tone against the coupling network (design failures, "Reference side kept the clamps' charge"). The PMOS clamps are 0.5 um wide and the followers run at 6 uA, and the threshold units were re-centred.

With all four, the judge bench gives these worst-phase flips at the corners, nominal (outside CI; tt on 2aaef80, the others on 3c00283 before the upper unit moved by -0.23 dB, and ff_hot again on 3c73643 after it):

.. list-table::
   :header-rows: 1

   * - Corner
     - Lower edge (dB)
     - Upper edge (dB)
     - judge_edge_error_db
   * - tt
     - -0.028
     - -0.170
     - 0.170
   * - ss_cold (before the upper move)
     - -0.115
     - -0.090
     - 0.115
   * - ss_hot (before the upper move)
     - +0.101
     - +0.252
     - 0.252
   * - ff_hot
     - +0.230
     - +0.259
     - 0.259

In CI on a clean clone of 5bc6ed4, the final circuit with the level-corrected probes and the judge deck on the trapezoidal rule, the worst-phase flips are -0.190 dB (upper) at tt, -0.307 dB (upper) at ss_cold, +0.080 dB (lower) at ss_hot and +0.307 dB (upper) at ff_hot, with the lower edge at -0.038, -0.054, +0.080 and +0.248 dB; the four samples give 0.142, 0.140, 0.237 and 0.113 dB at tt and 0.479, 0.460, 0.544 and 0.376 dB at ff_hot, with no wrong bit (doc/datasheet_figures.rst). Under gear, in CI on 6f19ee9, the same corners gave 0.139, 0.282, 0.138 and 0.306 dB. Before it, under mismatch at ff_hot the four fixed-seed samples gave no wrong bit and edge errors of 0.492, 0.482, 0.581 and 0.415 dB (outside CI on 3c73643). The crossings and their mismatch samples are in the notes on the crossings of the ranges. CI holds the edge error at the four corners and in its four samples at tt and at ff_hot (rows judge_edge_error, judge_edge_error_mismatch and judge_edge_error_mismatch_hot).

The decision noise, from benches/judge_noise.sp (outside CI on 3c00283), is 0.09 to 0.21 dB rms at the lower edge and 0.03 to 0.06 dB rms at the upper edge over the corners and two crossings. The continuous noise of the detectors and the comparator integrated over the band counts most, then the kT/C frozen on the reference gates and on the first storage node. It is an estimate, since the transient runs are noiseless.
