Design failures
===============

Each failure met while building the design is kept here with its cause and its fix. Figures are from the schematic, at the bench and corner named, except in the notes on the extracted core and those after it, whose figures are from single bench runs outside CI on the extracted core, or from the CI run that the note names.

Gain core
---------

Replica half-cell missing its sink
   The replica's V_ocm came out 25 mV high at tt, because the matched sink was joined to the wrong node and the string current flowed into the half-cell diode. The sink now connects to the half-cell output (rep_ocm).

rhigh 9.5% high
   The kit narrows rhigh by 0.04 um in the subcircuit and by another 0.04 um in the model (xw), so lengths computed from the drawn width gave 9.5% too much resistance. The lengths were recomputed from a DC check and are within 0.03% of nominal.

Gain at the top 38 dB
   The first cut gave 38 dB at the top at tt, because the pair's output conductance at L = 0.5 um is about gm/26 and L = 1 um barely helps. C1 and C6 got larger load resistors, and C6's PMOS source moved to its own short-L bias line (vbp_out).

String current lost under the string
   The replica error was -0.5 mV at tt, because the 10u/4u istr PMOS had too little drain voltage under the string and delivered less current. A 50u/10u pair near weak inversion fixed it at tt. At ss_cold the PMOS still has only 0.125 V against a 0.109 V saturation voltage, so the string must not grow.

String source short of headroom at the crossings
   With the threshold taps on the DAC string, the string source kept only 61 mV at sf, -40 C and 1.32 V. The threshold taps moved to a string of their own, and the source grew to W/L 60 (300u/5u) so that it runs in deep weak inversion. The ``string`` bench now gives it 11 to 43 mV above its saturation voltage plus 50 mV at the four sign-off corners. At three crossings it still falls short, because vdd minus V_G0 is itself under what any PMOS source needs there (113 mV at sf, -40 C, 1.32 V against about 140 mV). The attempts and their figures are in doc/crossings.rst.

Replica V_ocm 0.39 mV from its budget
   The replica half-cell takes the string current from the source and gives it back through the matched sink, so any source-to-sink difference lands in the half-cell diode. The old 50u/10u source ran short of drain voltage and gave 0.39 mV at tt in the ``whole`` bench. The replica is now four bridge units on four half-cell units, which keeps the ratio of string current to diode current, and the weak-inversion source delivers within 0.15% of the sink at tt. The ``string`` bench gives 0.05 mV at tt.

Later stages adding noise at the top
   The input-referred noise was 8.3 nV/rtHz at the top at tt. At the top C2 to C5 give only about 1.3 times each, so their own noise and the 1 MOhm rhigh added about 5 nV/rtHz. C1's load went from 10 to 16 kOhm, which raised C1 to 19.5 dB and brought the noise to 7.6 nV/rtHz.

Operating points in the sweeps
   Every operating point of the vctrl sweeps falls back to gmin stepping, and .nodeset helps only with exact values. The law bench takes 40 to 70 s for this reason.

Test path
---------

Comparator hold latch metastable at start-up
   The judge bench at tt drew about 69 uA in the test path before the first strobe. The operating point had left the SR hold latch balanced between its states. We now force qbar high while ten is low, so the latch starts in a known state.

Strobe ripple from floating storage capacitors
   The comparator's decision moved by about 0.4 mV with the tone phase, because its offset-storage capacitors floated and did not filter the detectors' 2 MHz ripple. Differential capacitors on the first two stage outputs now put poles near 0.3 us, and the phase dependence is about 0.1 mV.

Hysteresis from the hold latch
   At ff_hot the case with a C6 offset gave a wrong bit. The hold latch loaded the two StrongARM outputs unequally, depending on its last state. Two equal inverters now sit between the StrongARM outputs and the hold latch.

Latch offset under mismatch
   Minimum-size cross-coupled devices and low stage gain gave residual offsets up to 0.58 mV over the mismatch samples at tt, above the 0.2 mV budget. Larger latch devices and 200 kOhm rppd stage loads bring the worst sample to 0.12 mV.

Mux leakage from long off switches
   The first mux used long-L NMOS off switches and leaked 2 nA at tt and 11 nA per switch at ff_hot, because the kit's long-channel NMOS has a lower threshold (reverse short-channel effect). The taps now use PMOS-only switches gated by NAND(tap, ten), and the vctrl path is a T-switch. The vctrl pin still leaks 1.18 nA at ff_hot and 1.32 V, 0.18 nA above the 1 nA target of the architecture.

Mux leakage from the on switches
   That 1.14 nA (judge bench at ff_hot, vctrl = 0, extracted core and schematic test path, CI on ddcfe85) was first put down to the eight off tap switches, but they carry under 0.1 nA there. Operating points of the mux alone (schematic) at ff_hot, taken device by device outside CI, showed gate tunnelling of the two 1 um NMOS switches of the T-switch (0.3 nA each at vctrl = 0) and, at vctrl near vdd, the minimum-size holder on the PMOS middle node (0.5 nA). A longer holder leaks more in this kit's model, as in the first mux. The NMOS switches are now 0.3 um wide, the PMOS switches 0.5 um, and the holder is a stacked pair. The judge bench at ff_hot gives 0.63 nA with the core's bridge gates on the line (outside CI on 69f92c1, and CI on 8e53f9a), and its edges and bits did not move.

Judge bits run stopping on its time step
   After det_bias moved, the judge bench's long bits run at tt stopped twice with a too small time step at an upper strobe (ngspice named the iref node), at 799 us and at 919 us, outside CI on copies of ae29428. That run takes a loose truncation error (trtol = 20, 100 ns largest step) to save time points. The bench now runs it once more with the probes' settings when it stops that way, and a test with a stand-in simulator checks that only a loose run is repeated. The cause in the deck, if any, is not found.

Comparator input pair in triode at ff_hot
   At ff_hot the judge's upper edge sat 0.87 dB inside the window (CI on ddcfe85), and at ff, 85 C, 1.08 V with bcs passives a 190 mVpp tone failed at four phases (crossings on c030676), both on the extracted core with the test path schematic. Operating points of the threshold string, both detectors and the comparator in reset (schematic, outside CI) showed the comparator's input pair 52 mV from triode, because its gates follow the detectors a follower's Vgs under det_bias and det_bias sat only 70 mV under vdd. The first stage gave a gain of 1.7 instead of 6.5, and the reference clamps' PMOS, gated at vdd, were off by only 70 mV and leaked at 85 C. Longer clamp PMOS injected more charge at the release and gave 1.3 dB at tt. det_bias now sits 120 mV under vdd (a 100 mV move lost the flip search at ss_cold, where the comparator's tail keeps 0.24 V), and the judge bench gives 0.132 dB at ff_hot (CI on 8e53f9a) with no wrong bit at the crossings (doc/crossings.rst).

Slow hold nodes after the test path powers down
   The idle current was still falling 5 us after ten dropped, because the follower hold nodes discharge slowly. The judge bench now waits 25 us before it averages the idle current over 5 us.

AC coupling of the signal detector within 15 fF
   The kit's rhigh adds about 4.8 fF per 100 um at 0.5 um width, so a coupling network with a time constant near 1 us cannot also load outp and outn with less than 15 fF. An NMOS follower on each side now isolates outp and outn (4.4 fF load, gain 0.84) and drives 1.6 pF and 2 MOhm to the base tap. The threshold taps are scaled by the same 0.84, so they are +/- 16.8 mV and +/- 33.6 mV about the base tap.

Flip search that did not bracket
   The judge bench's flip-level search found no bracket within three rounds at tt and ff_hot. Its estimates came from the comparator's second-stage input, which carries the detectors' 2 MHz ripple and disagreed with the decisions by up to 0.2 dB, the correction from the found flips was shared between the two edges and pushed the other edge's centres the wrong way, and the centres moved only 0.1 dB a round. The estimates now come from the latch input, the correction is per edge, each new centre comes from the latch values near the bracket, and the step doubles after repeated misses on one side. All four corners converge within four rounds.

Probe steps that changed level mid-step
   The flip probes changed the tone level after the lower strobe, which the real test never does, and moved the upper flip at ff_hot by 0.14 dB. Each probe step now holds one tone.

First judged step off at ss_cold
   At ss_cold the first step after ten rises read the latch input about 150 mV off, because the comparator's reset level and offset storage have not settled 2 us after the enable, and it gave a false flip 0.58 dB from the edge. The judge bench now runs one step ahead of the cases and discards it. The same first step misjudged in the real test under mismatch (below).

Swapped threshold pairs stopped the judge bench
   With the threshold pairs swapped the flip search found no level and the bench exited with an error, so signoff took no wrong_decisions figure and the planted fault was not caught. The bench now prints the bits and currents, states why no flip was found, leaves judge_edge_error_db unprinted so that row fails as not measured, and exits 0. A failed simulation still exits 1. The planted fault itself is now aimed at test_steps_pass, one whole-circuit run at tt, where every step then fails, because four judge runs cost about 20 CPU-minutes of CI.

Judge reference: string current over the corners
   The first cut of the reference fed the threshold string from a plain NMOS mirror. Its output drain sat 0.25 to 0.55 V above the diode's over the corners and the string current moved by 3 to 9%, because the short mirror's output conductance turned the drain difference into current. A cascoded sink, whose cascode diode also lifts the reference's output to its branch voltage, holds the mirror's two drains together (the reference bench's settling and headroom rows at every corner).

Comparator latch offset
   The reworked comparator's latch gave an offset near 10 mV rms at its input, which its first two stages divide down but not far enough for the judge's budget. A weak tail and larger latch pairs bring it to about 2 mV rms.

Reference side kept the clamps' charge
   With the reference, the comparator and the chop in place, the judge bench put both flips 0.73 and 0.76 dB high at ff_hot and the lower flip 0.7 dB low at ss_cold, against 0.05 and 0.08 dB at tt (judge bench on 0e8caa4, extracted core, schematic test path). The same shift came out of the merge of the reference alone (0.58 dB at ff_hot on a626c97), so the thresholds' own flatness (35.5 to 35.6 mV at the taps) had uncovered it. A bench of the test path's blocks with an ideal tone showed that the detectors alone tie a sine with a DC difference at 1.413 times its size at every corner, and that the shift came from ahead of them. At the fall of rst each clamp leaves charge on its node: the signal side loses it through its 330 kOhm resistors, but refp and refn float and keep it, and the 2 um PMOS clamps left them 0.36 mV (ss_cold), 0.50 mV (tt) and 0.63 mV (ff_hot) high. Against a detector response near 0.75 mV a dB at the lower edge, and one that shrinks as the slope factor grows with temperature, that moved the flips by 0.4 to 0.7 dB over the corners. The followers added 0.26 dB more: at 2 uA their output resistance against the coupling network lost 4.4% of the tone at tt and 2.5 to 6.9% over the corners, while the reference's DC step lost nothing. The PMOS clamps are now 0.5 um wide, so the NMOS clamps' overlap charge cancels most of their channel charge (under 0.06 mV left at any corner), and the followers run at 6 uA. The block bench then ties within -0.12 to +0.15 dB of each edge at tt, ss_cold and ff_hot, and the threshold units were lengthened by 9% to centre them. Joining the signal side's two resistors at a floating midpoint, so that both sides keep their injection, was tried first and dropped: it passed the core's output common mode, which still moves by 0.1 to 0.2 mV after the release at ff_hot, straight to the signal detector.

Chop edges in the judge bench
   A smooth chop source with 4 ns edges, tried in the judge bench to save the time points of the PWL's breakpoints, saved 19% of the bits run but moved the lower flip at tt from -0.05 to +0.15 dB (judge bench on 0e8caa4): while both switch pairs of the chopper conduct, folp and foln move toward each other, and the longer the overlap the more hold_ref moves. The bench keeps the 1 ns PWL edges through 200 Ohm, which is nearer to the sequencer's kit buffer than a 4 ns edge.

KLU and the reference's HBTs
   With the sparse solver KLU the judge bench's operating point gave NaN in the reference's HBTs ("temperature limiting function received NaN") at tt and the run stopped, and with self-heating off it still did not converge. The judge bench uses the default solver. The whole-circuit run, which keeps KLU, prints the same message once at its operating point and then converges by gmin stepping.

Operating point with the test path off
   At ss, -40 C, 1.08 V with bcs passives the judge bench's operating point (ten low, every clamp off, the coupling caps' far plates floating) failed gmin and source stepping with NaN in the thermal limiting of the reference's HBTs, so its output impedance and the tone came out zero and the bench stopped on a step that measured 0 mVpp (judge bench on 0e8caa4). A larger gmin helped on one commit and not on the next (3c73643). The HBTs' self-heating is now off (selft=0): a unit carries at most 5 uA under 1 V and would heat by under 0.1 K, and the operating point then converges at the default gmin.

Probe run stopping in the reference's HBTs
   A probe run at ff, 85 C, 1.32 V with wcs passives stopped on a too small time step 9 ns into an upper strobe, naming one of the reference's HBTs (judge bench on 0e8caa4). The same run went through with wider absolute tolerances, with a larger gmin or with the trapezoidal rule. A run at the default settings that stops that way is now run once more with abstol 1e-11 and vntol 1e-5, and one that stops again fails.

Flip search on a saturating latch input
   At ss_cold the search for the upper flip never bracketed it in four rounds (judge bench on 0e8caa4): the latch input saturates near +50 mV just above the flip, so two probes 0.1 dB apart pointed 1.5 dB below the bracket and each later round moved only 0.15 dB. When both ends of the bracket agree with their decisions and the line through the nearest points leaves the bracket, the search now takes the line through the bracket's ends.

Probes landing under their centres at ss_cold
   In CI on 817f815 the judge bench at ss_cold found no flip level on either edge in four rounds, so judge_edge_error went unmeasured there. Every tone landed 0.21 dB under its target at ss_cold (0.015 dB at tt), because its current is scaled by the output impedance of an AC analysis taken with the test path off. The search reads the measured levels, but each new probe pair again fell 0.2 dB under the centre it aimed at, so the bracket closed by only a few hundredths of a dB a round. The bench now takes each edge's mean level offset from the bits run and moves every probe's target by it, and a test with a stand-in comparator whose levels fall 0.21 dB short reproduces the failure without the offsets and brackets every flip with them.

Whole run stopping in the reference's HBTs
   In CI on 817f815 the whole-circuit run at ff_hot stopped on a too small time step 9 ns into the lower strobe of step 4, naming the judge reference's start-up sense HBT, as a judge probe had stopped at a crossing. The HBTs' self-heating was already off. The whole run now goes once more with abstol 1e-11 and vntol 1e-5 when it stops that way, as the judge bench's runs do, and fails if it stops again. In CI on 6f19ee9 the ff_hot run stopped the same way, went once more, and judged all its near-edge steps right; ss_cold, whose judge search had failed in the same CI on 817f815, found its flips (0.282 dB).

Judge run past its time-out
   CI on d24f68b failed its two judge mismatch rows at tt, because sample 2 had not finished after signoff's 30 minutes. Its long bits run, under gear at reltol 1e-4 with the loose truncation error, stopped on a too small time step at 229 us, 7 ns after the lower strobe of step 5, naming the reference's start-up sense HBT, and the bench ran it again at the probes' settings: the sample took 27 minutes here beside seven other runs (outside CI on d24f68b), and longer on the CI machine. At tt, bits runs at reltol 1e-5 with a 25 ns largest step and the default truncation error put the eight flip estimates within 0.003 dB of each other under gear and under the trapezoidal rule. Against them the bench's own settings lay up to 0.035 dB off under gear and 0.017 dB off under the trapezoidal rule, which also took sample 2's bits run through without a stop. The judge deck now runs the trapezoidal rule at reltol 1e-4, and the judge bench's time-out is 60 minutes, since one run may hold three bits runs. In CI on a clean clone of 5bc6ed4 every judge run went through with no stop, the rows passed with edge errors of at most 0.307 dB at the corners, 0.237 dB in the samples at tt and 0.544 dB in those at ff_hot, and the twelve runs took 170.5 CPU-minutes against 170.7 under gear on 6f19ee9, while the unchanged whole-circuit runs took 1.19 times as long as there.

Judge noise deck
   The decision-noise deck's first runs gave a zero noise (the noise source had no AC value, and the integrated noise was read from a plot name that another analysis had taken) and measured the detectors' slope at twice the edges' amplitude. It now fails on zero noise and takes its tones at each edge's differential peak.

Sequencer and co-simulation
---------------------------

Double clocking through the adc_bridge
   With in_low and in_high at 0.3 and 0.7 of vdd, a clock edge passed through an undefined band and reached Icarus as 0, X, 1, which it counts as two rising edges. Steps lasted 80 clocks and no strobe appeared. Both thresholds are now at vdd/2.

Supply read inside .control
   The first sequencer deck used {vdd} in its control section, where it is no vector, so it printed no figures and a passing enable check. The deck now reads v(vdd), and a figure passes only when each of its checks succeeded.

Slow co-simulation runs
   The sequencer deck took 12 minutes because a 1 ns step limit held the simulator at the clock's edge rate everywhere. With a 100 ns limit and the default integration it takes about 4 minutes with the same results.

Extracted core
--------------

Operating points of the extracted core
   On the extracted core every operating point ran a long failed Newton iteration before it fell back to gmin stepping, and the dummy devices' floating nets had no DC path. The sign-off options now go to gmin stepping at once (noopiter) and put 1 TOhm shunts on every node (rshunt), which carry under 2 pA.

Whole-circuit run twice as slow on the extracted core
   The whole-circuit transient took 20.5 CPU-minutes at tt on Magic's extraction, against about 9 on the schematic. Magic writes every finger as a transistor of its own, so the core had 292 PSP instances instead of 74, and the device evaluation took 80% of the run. ``make extracted`` now merges the fingers of each transistor into one device with ng fingers and the summed junction areas, which is how the kit's model describes a multi-finger PCell, and keeps every extracted capacitor. The merged core gives 0.46 dB more gain at the top at tt (41.89 against 41.43 dB) and 20.3 against 18.9 MHz, because the kit's model gives a single-finger device about 8% more gate capacitance than one finger of a multi-finger device.

Clock breakpoints
   Most time points of the whole-circuit run sat at the tester clock's edges. A PULSE source sets four breakpoints a cycle and the step restarts small at each of them, so the 4 MHz clock cost about 37 of the 51 time points of a cycle. The clock is now a smooth source with edges of about 4 ns, which sets no breakpoints. Together with the merged fingers the run takes 5.5 CPU-minutes at tt (20.5 before).

C1 load slip missed on the drawn core
   The planted C1 load slip edited only the cell's netlist, which no bench simulates once the core is drawn, so gain_at_top stayed met under it. The slip is now drawn in the layout script as well, and the fault rebuilds the extraction (27.5 dB at the top at tt under the fault, on the merged extraction).

Enable-drop reference with the clock running
   The enable-drop bench took its idle reference while the clock ran, so the clock buffer's own current sat in the reference and could hide a test path left on (the figure was an absolute difference). With the smoother clock edges the buffer draws about 0.5 uA more, which showed it. The reference is now taken before the clock starts.

Step 0 misjudged under mismatch
   In CI on b10329c, mismatch sample 5 at tt gave bit 0 for step 0 at 150 mVpp, 2.4 dB inside the window, while every later step passed. The sequencer raised the analog enable together with step 0, so the comparator's bias and its offset storage were still settling during step 0's 4 us reset. The sequencer now runs a warm-up of 32 clocks with the test path on, tap0 selected and the detectors in reset before step 0, and the benches' tone timing moved by 8 us. That warm-up still left 27 mV (0.37 dB) on the first step's latch input at ss_cold until det_bias moved to 120 mV under vdd, after which the judge bench, now started with the same warm-up, reads the first step within 3 mV of the later ones.

Model
-----

Pure exponential bridge law
   With n taken from weak inversion the model missed the transistors by 22 dB, and with n fitted over the whole sweep by 8.7 dB (ff_hot). The bridge reaches moderate inversion inside the range, up to about 7 times its reference current, and a 1.5% error in g_b costs about 0.5 dB over four cells. The model now uses the charge-based law 2q + ln q = x, with I_spec fitted from the block sweep, which reduces to the exponential in weak inversion and fits each cell within 0.02 dB.

Interstage rhigh across the cell output
   A constant error of 0.36 dB remained, found by comparing the cascade stage by stage. The next pair's 1 MOhm rhigh sits almost directly across the previous cell's output through the 2 pF capacitor, about 1 uS against 74 uS. The pair's input admittance is now a load on the cell before it, and the error fell from 0.24 to 0.04 dB at tt.

Miller capacitance of the controlled cells
   The input capacitance of a controlled cell falls from 64 to 40 fF over the sweep, which moves each coupling loss by about 0.08 dB. C_gs and C_gd are fitted from the cell's gain, and the Miller term follows the gain at each vctrl.

Extracted couplings taken to ground
   On the per-finger extraction the model missed the cascade by 0.57 dB at ss_cold. The bench had added every extracted coupling capacitor to both of its nets as capacitance to ground. A capacitor between the halves of one node counts twice for the differential signal, one across a cell loads like a Miller capacitance, and one between nodes in phase loads less. The MIM bottom plates, first suspected, were already counted. The bench now sorts each capacitor into capacitance to ground per half and couplings between nodes, and the model applies the couplings by their phase.

Device parasitics counted twice
   On the merged extraction the model fell 0.45 dB below the cascade at the top at ss_cold. The blocks behind the model's parameters used the kit's default pre_layout=1, which adds an allowance for overlap and fringe capacitance, while the extraction sets pre_layout=0 and holds that capacitance itself. Without its wiring the extracted core gives 0.58 dB more gain than the schematic at every vctrl at tt. The block simulations now take the core's own pre_layout setting, and the model agrees within 0.24 dB at ss_cold.

Replica gate from the bridge law at zero drain-source voltage
   The first test-path model took V_G0 from the VGA model's bridge law at the replica's current, and tap0 read 31.9 dB instead of 42.3 dB in the sequencer testbench at tt. The law is fitted at zero drain-source voltage for the bridge's conductance, while the diode-connected replica runs saturated, which puts its gate 17.5 mV lower at the same current. The test-path model adds a fixed offset, the string bench's vg0_v at tt minus the law there (CI on ddcfe85), and the offset stays within 4 mV of it at the other corners (-18.4 to -13.7 mV).

Model parameter file read loosely
   The model read a number followed by other characters (1.2x3) as 1.2 and went on. It now takes a third field on every line and stops when one is there, and a test writes such a line.

Test steps
----------

Replica compared before the string settled
   The first whole-circuit run at tt put the replica 0.52 mV below the cells' mean V_ocm, and after the detector followers grew, 8.6 mV. The bench compared them 1.75 to 3.75 us after the analog enable, but the string current, switched on with the enable, first had to charge the bridge line and the signal detector's coupling capacitors from the half-cell V_ocm (vg0 rested at 0.72 V while the string was off). That took most of the 4 us reset. The string current and its matched sink now stay on in normal use (3.4 uA), so vg0 rests at V_G0, and closing tap0 only has to move the bridge line from vctrl to V_G0, which takes about 2.5 us at tt. The bench compares the replica with the cells 10 to 20 us into step 0, with step 0's tone running.

DAC steps smaller than planned
   The first whole-circuit run at tt gave gain steps of 1.35 to 1.8 dB for the 2.4 mV taps, not 2.5 dB, because near the top of the range the law is still leaving its knee. With tones set for 2.5 dB steps the output rose to 350 mVpp by step 7, and five steps failed. The tones are now set from the whole circuit itself (scripts/tone_levels.py), so every step is at 160 mVpp at tt. The steps still span about 11 dB instead of 17.5 dB.

Reference detector offset under mismatch
   The first mismatch run of the judge bench at tt passed a 95 mVpp tone, 1.5 dB below the lower edge, in one sample of four. Reset stores the detectors' zero-input difference, but the reference detector's gates then sit at base + d and base - d, so a threshold offset delta between its two followers changes its response by the fraction delta/d to first order (d is 16.8 mV at the lower edge). With 2 um2 followers that is about 0.7 dB for each sigma. The four followers are now 8u/4u (32 um2, a quarter of the offset), and the signal detector's coupling capacitors grew from 1.6 to 3.3 pF to keep the path gain with the larger gates.

Near-edge placement beyond saturation
   The near-edge bench stopped at ss_cold, because it gave the lowest step the target 1.5 dB above the upper edge, and that step saturates near 158 mVpp there. The upper-edge targets now go to the four steps with the most gain, the correction follows the measured slope and checks again only the steps that are still off, and the bench fails before the whole run when a step cannot be placed.

Build
-----

Layout builds racing on the kit's temporary file
   ``signoff run signoff/vga.toml --release`` on 5f113b7 failed its c1_load_slip_model fault, because that fault's ``make extracted`` could not draw the core. The kit's PCell library writes a preprocessed module as via_stack_code_pre.py in the temporary folder and deletes it after loading, and the two C1 load slip faults drew the core at the same time, so one run deleted the file that the other was reading. CI on the same commit had passed all five faults. ``make layout`` now gives each run a temporary folder of its own (TMPDIR), and two builds at once in two copies both drew the core.


Planted faults' reruns counted under their benches
   CI's split of CPU time by bench on 6f19ee9 gave whole 155.9, law 18.9 and model 10.7 CPU-minutes, which held the planted faults' reruns of those benches: signoff reruns a fault's bench in .../faults/FAULT/run/spec/BENCH/, and the script knew only the project copy under /var/tmp/signoff-*/ as a fault's. Taken from the processes that started after the rows ended, the reruns were 19.6 CPU-minutes. scripts/cpu_by_bench.py now counts a process under a faults/FAULT/run folder as planted faults, with a test, and the README's table gives the split that way.
