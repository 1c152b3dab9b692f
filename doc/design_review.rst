Design review
=============

The architecture was read, before any design work, by reviewers who had no part in it and who worked concrete cases through it by hand. Each finding below was shown with a failing case and is fixed in the architecture. A second reading of the plan found three more cases in the test mode (rows 10 to 12). No limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The replica carries the string current (about 1.4 uA) into its half-cell output, so the half-cell diode carries 1.6 uA instead of 3 uA. The replica's V_ocm sits about 45 mV high and every step lands about 50 dB low.
     - high
     - A matched mirror takes the string current back out of the half-cell output node.
     - ``whole`` prints the replica's V_ocm minus the mean V_ocm of C2 to C5 at every corner (budget 0.3 mV).
   * - 2
     - With a 60% PMOS source share a 1.7% tail error becomes 4.4% of the diode current and moves V_ocm by 3.5 mV. The step gains then spread by about 5 dB against a 3 dB window, so a 1 sigma die fails at typical.
     - high
     - PMOS source share at most 30%, mirrors of at least 50 um2 with 0.25 V overdrive, diodes of at least 20 um2, and the replica half-cell built from the cells' unit devices.
     - ``whole`` under mismatch prints each step's gain (``test_word_agrees_mismatch``), and ``db_linear_range_mismatch``.
   * - 3
     - At the window edges each output peaks at 28 to 57 mV, so the follower detector is in its square-law region (5.5 mV of response, 1.2 mV per dB). Fixed thresholds and a 2 mV offset move the edges by 2 dB, and a mismatch sample passes a step 1.5 dB outside the window.
     - high
     - An identical reference detector fed with a DC difference from the string makes the thresholds. Both detectors and the comparator are offset-stored during reset.
     - ``test_word_agrees`` at every corner and under mismatch, and the ``judge`` bench at 1.5 dB either side of each edge.
   * - 4
     - The tester drops test_en and stops the clock while a clocked enable is 1. The bridges stay on the DAC and the test path keeps drawing current. At power-up without reset the enable is unknown and both mux gates are half on.
     - high
     - The analog enable is test_en AND the sequencer's active state, in a kit AND cell, and the sequencer is held in reset while test_en is low.
     - ``enable_drop`` runs the whole circuit, stops the clock and drops test_en mid-step, and prints the bridge error and the test path current. The sequencer bench has the same sequence.
   * - 5
     - V_ocm follows vdd while vctrl is referred to vss, so at a fixed vctrl the gain moves about 1.3 dB for each mV of vdd.
     - high
     - None in this version, because the specification defines vctrl against vss. The sensitivity is measured and stated in the datasheet. A control input referred to the replica is the first mode to add.
     - ``law`` prints ``supply_sens_db_per_mv`` at the top of the range.
   * - 6
     - C6's DC offset (about 8.7 mV sigma) reaches the square-law detector and acts like an extra tone. At ss_cold a 2 sigma sample moves the lower threshold by 1.8 dB.
     - medium
     - The signal detector's inputs are AC-coupled from outp and outn and biased from the string's base tap.
     - ``judge`` adds a 17 mV differential offset at C6's output.
   * - 7
     - A minimum reset switch leaks about 3 nA at ff and 85 C against a 50 nA detector bias and moves the hold node by 2.5 mV (about 2 dB).
     - medium
     - The hold nodes have no reset switch. Each detector settles to its zero-input level within the reset through its own sink (0.24 us), so no switch leaks onto a hold node. The two detectors are identical, and the mux's vctrl path is a T-switch with its middle nodes driven to the rails in test mode.
     - ``judge`` and ``test_word_agrees`` at ss_hot and ff_hot.
   * - 8
     - With 4 dB in each controlled cell and 14 dB in C6, the last bridge sees 50 mVpp at 250 mVpp out, and OP1dB comes to 200 to 225 mVpp.
     - high
     - C6 takes 20 dB and C2 to C5 2.5 dB each at the top, so the last bridge sees at most 25 mVpp. C6 alone must reach 350 mVpp at ss_cold.
     - ``output_compression`` at every corner. ``compression`` also prints C6's own compression point.
   * - 9
     - The noise budget left out the interstage rhigh and added single-ended terms. The C1 to C2 pair adds 2.4 nV/rtHz at the input, and ff_hot reaches about 12 nV/rtHz.
     - medium
     - Differential budget terms, 5 pF and 4 MOhm from C1 to C2, 8 pF and 8 MOhm at the input, and 40 uA in C2's tail.
     - ``input_noise`` at every corner.
   * - 10
     - Reset holds the signal detector's gates behind their coupling capacitors while the tone runs. Released at a tone peak p, the gates carry p(cos wt - 1), the square-law reading is 4.8 dB high, and a good 160 mVpp step fails. Every step repeats the same phase, so a one-phase bench can pass.
     - high
     - The coupling capacitors are biased permanently through 2 MOhm of rhigh to the base tap, and a transmission-gate clamp ties the follower gates to the base tap during reset. The charge that a release stores decays with R*C (6.6 us) long before the strobe.
     - ``judge`` runs each level at four tone phases.
   * - 11
     - In a 24 us step the reference detector gets at most 4 us (1.25 time constants) to move from the lower to the upper threshold, so the upper edge is judged 0.8 to 1 dB low.
     - high
     - The step is 40 us. The upper threshold is selected right after the lower strobe and gets 15.75 us before its own strobe.
     - ``judge`` with the sequencer's timing, and ``test_word_agrees``.
   * - 12
     - Every step's tone gives 160 mVpp at typical, 3 dB from both edges, so a lower threshold set 2.5 dB too high passes every row while a die at 140 mVpp would be failed.
     - medium
     - The ``judge`` bench has a gating row of the project: no wrong decision at 1.5 dB either side of each edge, at every corner and in a short mismatch run.
     - ``judge_decisions`` and ``judge_decisions_mismatch``.

Review of the design as built
-----------------------------

The first build was read again by a reviewer who had no part in it (rows 13 to 18). Rows 19 to 30 were found while the core was drawn and the test mode was closed at the corners, each with its failing case. Row 1's replica figure and row 12's judge rows now come from the benches named below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - At sf, -40 C, 1.32 V the string source keeps 61 mV across itself and the string gets 1.49 uA instead of 1.69 uA, so the thresholds fall about 1 dB and the matched sink unbalances the replica half-cell.
     - high
     - The threshold taps have a string of their own (test_threshold) fed from the test bias, so the DAC string is seven units (28 mV at tt). The source is a 300u/5u PMOS in deep weak inversion. At the four sign-off corners it keeps 11 to 43 mV over its saturation voltage plus 50 mV. At sf, -40 C, 1.32 V, at ff, -40 C, 1.32 V and at sf, 27 C it does not, because vdd minus V_G0 is itself under what any PMOS source needs there (listed in signoff/pending with its figures).
     - ``string`` prints the source and sink currents, the source's margin and the replica V_ocm at every corner (``string_source_margin``, ``replica_vocm``), and ``make crossings`` runs it at every crossing.
   * - 14
     - The whole bench used the tt tones at every corner, so a comparator stuck at 0 passed at ss_hot and ff_hot. The judge bench kept its tt stand-ins.
     - high
     - The ``near_edge`` bench finds the corner's own step gains, places the steps 1.5 dB either side of each edge, and runs the whole circuit with the sequencer. The judge bench instantiates the real core.
     - ``near_edge_decisions`` at every corner, ``judge_decisions``.
   * - 15
     - The clamp stored the tone's instantaneous value on the signal detector's coupling capacitors, and 9% of it was left at the lower strobe, so the lower edge moved with the tester's phase.
     - high
     - The coupling resistors are 330 kOhm, so the lower strobe comes more than ten time constants after the release at every corner.
     - ``judge`` finds each edge's flip level at eight tone phases (``judge_edge_error``).
   * - 16
     - The thresholds follow the rppd sheet resistance (about 0.9 dB at the corners) and the followers' gain was scaled into the taps at tt.
     - high
     - The reference detector has copies of the signal followers and coupling capacitors in front of it, so their gain cancels. The thresholds still follow rppd, which is not yet cancelled.
     - ``judge_edge_error`` at every corner. Where it is not met it is listed in signoff/pending.
   * - 17
     - One replica device set every step, and the step gains spread with a sigma of about 1 dB over 30 samples at tt.
     - medium
     - Four bridge units on four half-cell units, drawn among the six bridges by the layout script, with four times the string current.
     - ``whole`` under mismatch (six samples at tt) prints each step's gain and its sigma.
   * - 18
     - The supply bench measured the core alone.
     - medium
     - The supply bench runs helvane_vga with test_en low and the clock stopped, so the test path's idle current and the logic cells are in the figure.
     - ``supply_current``.
   * - 19
     - On the drawn core the planted C1 load slip (1.6 instead of 16 kOhm) left gain_at_top met, because the slip edited only the cell's netlist and every bench simulates the extraction.
     - medium
     - The slip is drawn in the layout script as well, and its fault rebuilds the extraction (``make extracted``). Under it the gain at the top is 27.5 dB at tt.
     - The ``c1_load_slip`` fault on ``gain_at_top``.
   * - 20
     - At ss_cold the lowest step saturates near 158 mVpp at the output (3 dB compressed at 20 mVpp from the source), and the saturation level falls with the step gain, so the limit is at the input. A die whose lowest step has too much gain cannot read above the upper edge there, so at ss_cold the test cannot flag it.
     - medium
     - Open. The near-edge bench gives the upper-edge cases to the four steps with the most gain, so every edge is still tested twice on each side at every corner. The input range of the lowest step is listed in signoff/pending.
     - ``near_edge`` prints each step's target and placed level at every corner.
   * - 21
     - The model missed the extracted core by 0.58 dB at ss_cold. Its blocks were simulated with the kit's pre-layout allowance for overlap and fringe capacitance, and the extracted wiring was then added on top, so the device parasitics were counted twice. It had also put every extracted coupling capacitor to ground.
     - medium
     - The block simulations take the core's own pre_layout setting, and the couplings are applied by their phase (Miller theorem in the gain, capacitive ties in the transient).
     - ``model_agreement`` at every corner.
   * - 22
     - At ss_cold the first step after the analog enable reads the comparator's latch input about 150 mV off, because its reset level and offset storage have not settled 2 us after ten rises, and the sequencer raised ten together with step 0. In CI on b10329c mismatch sample 5 at tt misjudged step 0 at 150 mVpp, 2.4 dB inside the window.
     - high
     - The sequencer now turns the test path on for 32 clocks (8 us) with tap0 selected and the detectors in reset before step 0 begins.
     - ``test_word_agrees_mismatch`` (six samples at tt) and ``near_edge`` at ss_cold; the sequencer bench checks the warm-up clock by clock.
   * - 23
     - At ff_hot the measured edges sat 0.87 dB inside the window against the 1.0 dB budget (CI on ddcfe85). The thresholds follow the rppd sheet resistance (-0.46 dB), the reference detector's PMOS clamps, gated at vdd with their sources 70 mV under it, leaked about 0.2 nA at 85 C so the reference difference drooped 6 to 9% by the strobes, and the comparator's input pair sat 52 mV from triode (first-stage gain 1.7 against 6.5 at tt).
     - medium
     - det_bias moved from 70 to 120 mV under vdd, which gives the input pair about 100 mV more and turns the clamps off by 120 mV. The judge bench gives 0.132 dB at ff_hot (extracted core, CI on 8e53f9a). Thresholds set from a voltage across a matched rppd are not built, so at ss, 27 C, 1.08 V with bcs passives the edges still sit 1.067 dB inside (no wrong bit, judge bench outside CI on 51bd3e7).
     - ``judge_edge_error`` at every corner; the crossings in doc/crossings.rst, listed in signoff/pending.
   * - 24
     - The judge under mismatch at ff_hot (four fixed-seed samples, outside CI, commit 618f1b2) gave 15 wrong bits in sample 4. Both edges had moved down by more than 1.5 dB, so a 95 mVpp tone passed at every phase and a 190 mVpp tone failed at six of eight.
     - high
     - The fix of row 23. On commit ae29428 the same samples gave no wrong bit at ff_hot (worst edge 0.92 dB) or at ss_hot (worst 0.72 dB). CI now runs the four samples at ff_hot as well as at tt. ss_hot stays outside CI, because its four samples would take CI past its CPU budget.
     - ``judge_decisions_mismatch`` and ``judge_decisions_mismatch_hot``, and ss_hot outside CI (judge notes, "Lower detector bias").
   * - 25
     - The sequencer's 32-clock warm-up (8 us with rst held) left the comparator's latch input about 27 mV (0.37 dB) off in the first step at ss_cold, measured by the judge bench with rst held 8 us ahead of a step. The judge bench ran a whole step ahead of its cases instead of the sequencer's warm-up, so its edge figures left this out.
     - medium
     - With det_bias 120 mV under vdd (row 23) the first step's latch input lies within 3 mV of the later steps at ss_cold. The judge bench now starts with the sequencer's own warm-up and reads every step.
     - ``judge_edge_error`` and ``judge_decisions`` at every corner, ``near_edge`` and ``test_word_agrees``.
   * - 26
     - The vctrl pin drew 1.14 nA at ff_hot (judge bench, vctrl = 0 V, extracted core, CI on ddcfe85) against the plan's 1 nA. Device by device the current came from gate tunnelling of the 1 um NMOS switches of the T-switch and, near vdd, from the minimum holder on its PMOS middle node, not from the off tap switches.
     - low
     - The NMOS switches are 0.3 um wide, the PMOS switches 0.5 um, and the holder is a stacked pair, which gives 0.63 nA at ff_hot (CI on 8e53f9a).
     - ``mux_leakage`` at every corner.
   * - 27
     - The settling of the bridge line when tap0 closes at the start of a test, and between taps, had not been measured since the string current grew fourfold and the warm-up was added.
     - low
     - Measured in the enable-drop run on the extracted core: the line is within 2 uV of its late level at the end of the reset of step 0 and of step 1 at every corner (CI on 8e53f9a).
     - ``tap_settling`` at every corner.
   * - 28
     - The sequencer's testbench ran around a stand-in with one level for each step, so it never checked the word against the gains that the model shows, and a die whose gain lay outside the window could not be built in it.
     - medium
     - The testbench drives vga_model through a real-number model of the test path and checks every bit against the model's own step gains, with dies whose gain lies outside the window on either side, so a bit stuck at 1 or at 0 fails it.
     - ``sequencer_bench``, and the ``seq_stuck_bit`` fault.
   * - 29
     - The C1 load slip moved the transistors' gain but no figure of the model, because the model was only compared with the cascade.
     - low
     - The model bench prints the model's own dB-linear range and gain at the top, and a row holds the model's gain at the top to 32 dB.
     - ``model_gain_at_top``, and the ``c1_load_slip_model`` fault (22.0 dB at ss_hot under it, model bench outside CI on b05b9de, model from block simulations).
   * - 30
     - The string current source runs in weak inversion (W/L 60) and C6's PMOS source is 28 um2 with L = 2 um, under the rule of row 2 (0.25 V overdrive, 50 um2).
     - low
     - None yet. The string source is set by headroom (only this way does it keep its saturation voltage plus 50 mV at the sign-off corners) and C6's source by its output capacitance. C6 sets no V_ocm that the replica must match. The string source's mirror error does reach the replica's V_ocm through the matched sink, and the step gains under mismatch include it.
     - ``string_source_margin`` and ``test_word_agrees_mismatch``. The plan now holds the rule of row 2 as a first-cut target, not a row (architecture, "Budgets"), so these two devices stay as they are for the reasons above and the rule left signoff/pending.
   * - 31
     - The thresholds still scaled with the rppd sheet. At ss, -40 C, 1.08 V with bcs passives the judge bench gave judge_edge_error 1.430 dB with no wrong bit, and at ff, 85 C, 1.32 V with wcs passives 1.347 dB, and 3, 16, 16 and 5 wrong bits in four mismatch samples there (judge bench outside CI on b11d8ce, before any change; both crossings are now in scripts/crossings.toml with ss at 85 C and ff at -40 C beside them).
     - high
     - A Banba current-mode bandgap on npn13G2 (cells/test_reference.spice) forces VBE and VT*ln(8) across rppd units and feeds the threshold string through a cascoded sink, so each threshold is a ratio of rppd units times a bandgap voltage; the lower pair moved by 0.3% over tt, ss_cold and ff_hot in a bench of the test path's blocks (outside CI on 0e8caa4). The reference has a start-up circuit, prints its mirror and amplifier headroom, and is on only in test mode. With it the judge gives judge_edge_error 0.190 dB at tt and at most 0.307 dB over the four corners (ss_cold and ff_hot), at most 0.237 dB in the four samples at tt and 0.544 dB in the four at ff_hot, with no wrong bit anywhere (CI on a clean clone of 5bc6ed4); at the crossings 0.227 dB at ss, -40 C, 1.08 V, bcs and 0.091 dB at ff, 85 C, 1.32 V, wcs, the worst 0.348 dB at fs, -40 C, 1.32 V, with no wrong bit (judge bench outside CI on 9e7faae), and at most 0.340 dB in the four samples at each of three crossings under the deck's earlier gear integration (notes on the crossings of the ranges, section "Judge").
     - ``judge_edge_error`` at every corner; the judge bench at every crossing and under mismatch at the worst (doc/crossings.rst); ``reference_start``, ``reference_settling``, ``reference_off_current``, ``reference_mirror_headroom``, ``reference_amplifier_headroom`` and ``reference_phase_margin`` at every corner.
   * - 32
     - The comparator's first stage lost its gain at ff, 85 C, 1.32 V with wcs passives, because its outputs sat an I times rppd drop under vdd while its inputs followed det_bias.
     - high
     - The first stage's loads are PMOS diodes beside sources from a vcm replica, so a device voltage sets its output level, and a cross-coupled second stage load takes the gain. The comparator bench prints the input pair's vds minus vdsat in reset: 222.7 mV at ff_hot, the least of the four corners, and 183.0 mV at ff, 85 C, 1.08 V with bcs passives, the least of the eleven crossings (crossings outside CI on 3c73643).
     - ``comparator_headroom`` at every corner; the comparator bench at every crossing (doc/crossings.rst).
   * - 33
     - The reference detector's pair mismatch reached the threshold: one device carries hold_ref for a DC difference, so its offset adds, and a 1 mV source on XMD4's gate moved the lower flip at tt by 0.36 dB. No row held the edge error under mismatch, and the decision noise was not estimated.
     - high
     - The sequencer swaps the selected taps between the two reference followers at every clock in the 16 clocks before each strobe (test_peak's chopper), so the two devices take turns as the tone makes them do on the signal side. The same 1 mV source now moves the lower flip from -0.028 to -0.037 dB and the upper from +0.060 to +0.090 dB (judge bench at tt outside CI on 3c00283, tests/cases/reference_offset_1mv.patch). ``judge_edge_error_mismatch`` and ``judge_edge_error_mismatch_hot`` hold the edge error in every sample that CI runs. The decision noise, estimated from .noise of the detectors and the comparator with the sampled kT/C terms (benches/judge_noise.sp), is 0.09 to 0.21 dB rms at the lower edge and 0.03 to 0.06 dB rms at the upper over the corners and two crossings (outside CI on 3c00283); the datasheet states it as an estimate.
     - ``judge_edge_error_mismatch`` (four samples at tt) and ``judge_edge_error_mismatch_hot`` (four at ff_hot); the 1 mV known-answer run.
   * - 34
     - Input compression stops improving below about 20 dB of gain (5.2 mVpp at the top to 16.5 mVpp at -8.3 dB on the extracted core at tt), because C1's fixed gain feeds C2 before any bridge acts.
     - high for the product (no binding row)
     - Open: the companion range, stepped attenuation ahead of the first active device, is planned and not built. Listed in signoff/pending as companion_range.
     - None yet; the plan names input 1 dB compression at each companion step at every corner.
   * - 35
     - The core's signal nets are long and their halves unequal (o2p 159 fF against o2n 119 fF), and the bandwidth at the top falls from 26.8 MHz on the schematic to 19.5 MHz extracted.
     - medium
     - Open: the floorplan along the chain is planned and not drawn. Listed in signoff/pending as chain_floorplan.
     - None yet; the plan names p and n wiring capacitance, couplings between stages and the extracted bandwidth against the schematic.
   * - 36
     - CI neared its time limit on a small machine: 175 to 183 CPU-minutes in the project's own runs, 90 to 106 minutes on two cores.
     - medium
     - Not met. CI on a clean clone of 5bc6ed4 took 444.9 CPU-minutes and 4517 s on 8 cores, of which the eleven whole-circuit runs took 172.7 and the judge's twelve runs 170.5 (the README's table by bench); the unchanged benches ran 1.15 to 1.19 times as long there as in CI on 6f19ee9 (406.7 CPU-minutes). Four attempts are recorded: four tone phases in place of eight halved the judge's bits run, and the trapezoidal rule in the judge deck, closer to a converged run than gear, took about a sixth off its runs, and both stand; a smooth chop source saved 19% of the bits run's time points but moved a flip by 0.19 dB, and the KLU solver gave NaN in the reference's HBTs, so both were dropped (design failures). The specification fixes 4 us of reset and 16 us of acquisition before each strobe, and the upper strobe needs its own acquisition, so a shorter test step gains under a tenth. Listed in signoff/pending as ci_cpu_time with the figure.
     - CI's printed CPU time and the table of CPU time by bench in the README.
   * - 37
     - A shunt divider at g1 would load the input at step 0 and float its plate (plan review).
     - high
     - The plan now bounds what step 0 may add at g1 and forbids a floating node; this build adds no companion range, so nothing was built against it. Part of companion_range in signoff/pending.
     - None yet.
   * - 38
     - The companion range's compression floor and step accuracy could not hold together as first written (plan review).
     - high
     - The plan takes the floor with the analog range at 30 dB of gain and asks for steps from ratios of like passives; not built in this build. Part of companion_range in signoff/pending.
     - None yet.
   * - 39
     - The judge reference could still be settling at the first decision: 1% of string current error at the release of reset misreads the first step by about 1.4 dB, and 0.05 dB needs 0.04%.
     - high
     - The reference bench ramps the supply from 0 V and, separately, raises ten on a live supply, and reads the string current 12 us after ten rises against its final value. It is under 0.001% at every corner and at every crossing, ss, -40 C, 1.08 V with bcs passives included (crossings outside CI on 3c73643), so the 32-clock warm-up stands and the sequencer's timing did not change.
     - ``reference_settling`` at every corner; the reference bench at every crossing (doc/crossings.rst).
   * - 40
     - A chain floorplan would separate the replica half-cell from the cells, and a supply drop between them would move every step (plan review).
     - high
     - Open with the floorplan: the plan splits the half-cell into four units beside C2 to C5 with wide straps and a printed drop of at most 0.1 mV. Part of chain_floorplan in signoff/pending.
     - None yet.
   * - 41
     - CI could not fall to 150 CPU-minutes by cutting whole runs, which carry locked rows (plan review).
     - medium
     - The whole-circuit rows that the lock names stay on the whole circuit at every corner. Since ad0a7e2 the near-edge tones ride in the whole runs at ss_cold, ss_hot and ff_hot (``near_edge_decisions_corners``), so the near-edge bench runs at tt only, and each new row of this build comes from the shortest bench that shows it: the reference's rows from a bench of the reference with the threshold string, its phase margin from an AC analysis of its loop, the comparator's headroom from the comparator alone, and the judge's mismatch rows from the same judge runs as its bits. The finding stands for the judge and whole-circuit runs themselves: see row 36 and the README's table by bench.
     - The table of CPU time by bench in the README.
   * - 42
     - The datasheet gave the vctrl current at 0 V as normal use, though it passes 1 nA near vdd at ff_hot, and gave start no width.
     - low
     - Both statements now name their condition.
     - Datasheet only.

Rows 31 to 36 are the findings of the review of the second build, and rows 37 to 41 those of the review of the plan for the third build (the project's design review, sections "Review of the second build" and "Review of the plan for the third build"). Each of them names the run that showed it there, and the fix and the covering run here. With these rows entered, the plan for this build has had its independent review; a later change of architecture brings its own.
