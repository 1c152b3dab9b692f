# Helvane IF VGA

Helvane is an analog-controlled, dB-linear IF variable-gain amplifier for the 1 to 2 MHz IF of an always-on wake-up receiver. It is built on IHP SG13G2 sg13_lv MOS at 1.2 V. Six AC-coupled differential cells form the cascade, and four of them carry the gain law. Each controlled cell has an NMOS bridge across its outputs, biased in subthreshold, whose conductance rises exponentially with vctrl, so the gain falls in dB linearly with no exponential generator. A production test mode sets eight gain steps from an on-chip DAC referred to a replica bridge, judges the tester's 1 MHz tone with two matched peak detectors against thresholds set by a bandgap reference, with the reference detector's inputs chopped before each decision, and a latched comparator, and returns a pass/fail word from a SystemVerilog sequencer.

```
 inp/inn ─AC─[C1 fixed]─AC─[C2]─AC─[C3]─AC─[C4]─AC─[C5]─AC─[C6 fixed]─┬─► outp/outn (100 fF each)
                             ▲     ▲     ▲     ▲                       │
                             └─────┴─vbridge─────┘                      AC
            vctrl ──► [mux] ◄── DAC taps ◄──[DAC string]                  │
                                                            [signal detector] ◄┘
 [judge reference, bandgap on npn13G2] ──► [threshold string] ─chop─► [reference detector]
                                                                   │
 iref ──► [bias mirrors] ──► tails, CM, istr   [four-unit replica bridge]   [latched comparator]
                                                                   │
          clk, rst_n, test_en, start ──► [sequencer, SystemVerilog, d_cosim] ◄─┘
                                                └──► word[7:0], done
```

## Results

The figures are the worst over the four corners tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C), and over the fixed-seed mismatch samples where a row has them. They come from CI on a clean clone of commit 5bc6ed4 (SIGNOFF PASS on both configurations: 39 of 39 rows and 5 of 5 planted faults on vga; DRC, LVS, extraction, its row and its planted fault on core). That clone had no locked limits beside it, so its lock check printed not applicable; `signoff lock` on the project passes. Later commits change documents and comments, and make the judge and whole-circuit benches print how many of their simulations stopped on a too small time step and ngspice's rusage, which moves no row's figure; on 9e7faae the judge bench ran at the eleven crossings and the whole circuit at tt, outside CI. They were tested by `make test`, `signoff lock` and `signoff validate`, not by a further CI run. Every analog bench of the core simulates the drawn core's extraction: Magic's netlist with every wiring capacitance, and the fingers of each transistor merged into one multi-finger device (`make extracted`). The test path, DAC string and logic cells around it are schematic, and the judge reference and comparator benches simulate the test path's blocks alone. The sequencer rows are from Icarus and from the routed netlist of the stock flow. The datasheet (doc/datasheet.rst) gives every figure at every corner from the same run.

| row | limit | worst | at | status |
|---|---|---|---|---|
| dB-linear range (dB) | at least 30 | 66.0 | ss_cold | met, extracted core |
| dB-linear range under mismatch, 8 samples (dB) | at least 30 | 66.3 | tt, sample 3 | met, extracted core |
| gain at the top of the range (dB) | at least 32 | 36.6 | ss_hot | met, extracted core |
| -3 dB bandwidth at the top (MHz) | at least 15 | 19.5 | ss_hot | met, extracted core |
| input-referred noise at 1 MHz at the top (nV/rtHz) | at most 12 | 10.58 | ff_hot | met, extracted core |
| output -1 dB compression at 2 MHz (mVpp) | at least 250 | 482 | ff_hot | met, extracted core |
| supply current, test mode idle (uA) | at most 400 at tt | 278.9 | tt | met, extracted core and schematic test path |
| test steps that pass (whole circuit, d_cosim) | 8 at tt | 8 | tt | met, extracted core |
| test steps judged | 8 | 8 | every corner | met, extracted core |
| misjudged steps | 0 | 0 | every corner | met, extracted core |
| misjudged steps under mismatch, 6 samples | 0 | 0 | tt, every sample | met, extracted core |
| model against the transistors over the range (dB) | at most 0.5 | 0.274 | ff_hot | met, model against the extracted core |
| the model's own gain at the top (dB) | at least 32 | 36.5 | ss_hot | met, model |
| sequencer testbench failures around the model | 0 | 0 |  | met, Icarus |
| unknown outputs after reset | 0 | 0 |  | met, Icarus |
| routing violations of the sequencer | 0 | 0 |  | met, stock flow |
| setup slack, slow and fast with 5% derate (ns) | at least 0 | 18.65 |  | met, routed netlist |
| hold slack, slow and fast with 5% derate (ns) | at least 0 | 0.135 |  | met, routed netlist |
| judge: wrong bits at 1.5 dB from each edge, four tone phases | 0 | 0 | every corner | met, extracted core |
| judge under mismatch, 4 samples | 0 | 0 | tt, every sample | met, extracted core |
| judge under mismatch at ff_hot, 4 samples | 0 | 0 | ff_hot, every sample | met, extracted core |
| judge: worst flip level from its window edge (dB) | at most 1.0 | 0.307 | ss_cold and ff_hot | met, extracted core |
| judge edge error under mismatch, 4 samples (dB) | at most 1.0 | 0.237 | tt, sample 3 | met, extracted core |
| judge edge error under mismatch at ff_hot, 4 samples (dB) | at most 1.0 | 0.544 | ff_hot, sample 3 | met, extracted core |
| comparator input pair, vds over vdsat in reset (mV) | at least 100 | 222.7 | ff_hot | met, schematic test path |
| near-edge steps whose bit disagrees with their side | 0 | 0 | every corner | met, extracted core |
| bridge minus vctrl after test_en drops (mV) | at most 1 | 0.0023 | ss_cold | met, extracted core |
| test path current after test_en drops (uA) | at most 2 | 0.0075 | tt | met, extracted core |
| vctrl pin leakage in normal use, vctrl at 0 V (nA) | at most 1 | 0.63 | ff_hot | met, extracted core |
| bridge line at the end of a step's reset (mV) | at most 0.1 | 0.001 | ff_hot | met, extracted core |
| replica V_ocm minus the cells' mean (mV) | at most 0.3 at tt | 0.046 | tt | met, extracted core |
| string source margin over vdsat + 50 mV (mV) | at least 0 | 11.2 | ff_hot | met, extracted core |
| judge reference: string current after start-up (uA) | at least 3 | 3.95 | ss_hot | met, schematic test path |
| judge reference: error 12 us after ten rises (%) | at most 0.04 | 0.000 | every corner | met, schematic test path |
| judge reference: current with ten low (nA) | at most 10 | 6.8 | ff_hot | met, schematic test path |
| judge reference: source vds over vdsat (mV) | at least 50 | 209.8 | ss_cold | met, schematic test path |
| judge reference: amplifier vds over vdsat (mV) | at least 50 | 68.2 | ss_cold | met, schematic test path |
| judge reference: loop phase margin (deg) | at least 45 | 61.6 | ss_cold | met, schematic test path |
| stretch: dB-linear range at tt (dB) | at least 40 | 66.2 | tt | met, extracted core |
| stretch: noise at tt (nV/rtHz) | at most 8 | 8.07 | tt | missed, extracted core |

The judge, near-edge, enable-drop, leakage, settling, replica, string, model-gain, comparator and reference rows are the project's own, apart from the reference's start-up, settling and phase-margin rows, which the locked limits hold. The stretch rows are printed and gate nothing. The planted faults (a C1 load slip drawn and netlisted, seen both by the transistors' gain at the top and by the model's, swapped threshold pairs, an inverted upper decision and a word bit stuck at 1 in the sequencer) each fail their row. The core alone, in its own configuration (`signoff/core.toml`), passes DRC with no errors and LVS with a match, and its planted layout fault is caught by LVS. The drawn core is 428 by 428 um (183,349 um2).

Outside CI, the judge bench (extracted core, schematic test path) ran at the eleven crossings of the ranges on 9e7faae, with its deck on the trapezoidal rule: no wrong bit, no run stopping on its time step, worst edge 0.348 dB at fs, -40 C, 1.32 V. Under four fixed-seed mismatch samples at three crossings it ran on 5229c00 and 712693b, under the deck's earlier gear integration, and gave no wrong bit and at most 0.340 dB (doc/crossings.rst, which names the commit of each). At ss, -40 C, 1.08 V with bcs passives and at ff, 85 C, 1.32 V with wcs passives, where the judge of the second build sat 1.430 and 1.347 dB from an edge with up to 16 wrong bits in a sample, it now gives 0.227 and 0.091 dB with none. A 1 mV offset on one reference detector device moves the lower flip at tt by 0.009 dB (judge bench on 3c00283; 0.36 dB before the chop). The decision noise is an estimate from .noise on the schematic test path, 0.09 to 0.21 dB rms at the lower edge (benches/judge_noise.sp on 3c00283, datasheet). The judge's mismatch samples at ss_hot run outside CI for CPU time. At tt the gear integration's flip estimates lay within 0.035 dB of a converged run, against 0.017 dB for the trapezoidal rule that the deck now runs (design failures, "Judge run past its time-out"); the mismatch samples at the crossings were not repeated with it.

`signoff/pending` lists what is still open, and CI prints it: the companion range and the chain floorplan, which are planned and not built; the lowest step's input range at ss_cold; the string source at four crossings (worst -59.7 mV at sf, -40 C, 1.32 V); the decision noise against the plan's 0.1 dB rms budget; and CI's CPU time.

## CI time

CI on 8 cores took 4517 s (75 minutes) of wall time and 444.9 CPU-minutes on a clean clone of 5bc6ed4, with nothing else running on the machine, against 150 CPU-minutes for a small machine, so on two cores it would take at least 222 minutes and pass the 120-minute limit. The table below is CI's own split by bench on that run, against which every addition is held. The eleven whole-circuit runs (four corners and six samples at tt, with ff_hot run a second time after a too small time step) and the judge's twelve runs (four corners, four samples at tt and four at ff_hot) are most of it. The planted faults' reruns of whole, law and model are counted as planted faults (scripts/cpu_by_bench.py).

| bench | CPU-minutes |
|---|---|
| whole | 172.7 |
| judge | 170.5 |
| planted faults (builds and reruns of whole, model and law) | 22.6 |
| law | 17.8 |
| enable_drop | 14.9 |
| near_edge (tt) | 12.7 |
| compression | 9.8 |
| model | 7.9 |
| noise | 5.9 |
| other (build, extraction, tests) | 5.7 |
| reference | 0.4 |
| string | 0.3 |
| supply | 0.2 |
| comparator | 0.1 |
| reference_loop | 0.1 |
| flow | 0.0 |
| not sampled (short processes, shells) | 3.2 |
| total | 444.9 |

The same benches ran slower per run on this machine than in earlier runs: the benches that did not change since CI on 6f19ee9 took 1.15 to 1.19 times as long here (whole 172.7 against 145.0, law 17.8 against 15.5, enable_drop 14.9 against 12.6 CPU-minutes), CI on a clean clone of 817f815 took 277.0 CPU-minutes, and CI on ece03ae, before the judge reference and the chop, took 183.2. The judge's 170.5 against 170.7 on 6f19ee9 is therefore about a sixth less at like speed, from the trapezoidal rule that its deck now runs. Either way CI stays over 150 CPU-minutes.

ngspice's rusage shows where the two largest benches' time goes (outside CI on 9e7faae, the judge at the eleven crossings and the whole circuit at tt, twelve runs at once on 8 cores; CI's logs now hold the same for every run). The judge's bits run takes 20,200 to 21,500 accepted time points, 6 to 10% of its points rejected and 3.5 to 3.7 Newton iterations a point, with 71 to 72% of its time in loading the devices. The whole-circuit run at tt takes 21,078 accepted points, 31% rejected and 5.4 iterations a point, with 82% in loading. That share of rejected points in the whole run is the next lead on CPU time; which node or edge causes it is not yet found.

The judge reference's 72 HBTs and the chop's 16 swaps before each strobe lengthen every judge and whole-circuit run. Four tone phases in place of eight halved the judge's bits run (each phase and the one 180 degrees on gave the same flips within 0.03 dB). A smooth chop source saved 19% of the bits run's time points but moved a flip by 0.19 dB, and the KLU solver gave NaN in the HBTs, so both were dropped (doc/design_failures.rst). The judge deck's move from gear to the trapezoidal rule at the same reltol, closer to a converged run, stands. A shorter test step would shorten every judge and whole-circuit run together, but the specification fixes 4 us of reset and 16 us of acquisition before the lower strobe, and the upper strobe needs 16 us of its own after the threshold changes, so the 40 us step can lose under a tenth. What is left is the count of runs that the rows ask for, at 12 to 15 CPU-minutes each on this machine; CI's CPU time is listed in signoff/pending as ci_cpu_time with this run's figure.

The cascade's biases are all mirrored from iref. The test path's judge reference is self-biased and has a feedback amplifier, so it brings its own rows: start-up (the string current after a supply ramp from 0 V and after ten rises on a live supply, at least 3 uA, and settled within 0.04% 12 us after ten rises), its current with ten low, its mirror and amplifier headroom, and the phase margin of its loop (at least 45 degrees, from a double-injection AC analysis), all at every corner. The design has no memory.

## Commands

The main job draws and extracts the core, runs the whole circuit at typical on it with the sequencer in d_cosim, and prints each step's output level, gain and bit. It takes 9 to 16 minutes on one core with the judge reference and the chop in the test path (960 s for the whole run at tt in CI on 5bc6ed4, beside seven other runs), says so when it starts, and fails only when the run gives no figures:

    make whole

The tests (the measurement code's known-answer tests and the model's), which install pytest, numpy and matplotlib from PyPI where the machine lacks them:

    make test

CI (`.ci/run`) builds the sequencer, the core's layout and its extraction from source, runs `make test`, and then runs `signoff run` on every configuration in `signoff/`: `vga.toml` (every row of the specification, with the drawn core extracted) and `core.toml` (the drawn core alone, with DRC, LVS and extraction). It prints the open rows and its wall and CPU time.

Outside CI, `make crossings` runs the shortest benches at the crossings of the ranges, `make model-records` runs the long records on the model at every corner (about 64 CPU-minutes, results in doc/model_records.rst), and `make plots` and `make datasheet-figures COMMIT=...` draw the datasheet's curves and tables from the last signoff run.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine. It runs the benches at the corners and under mismatch, holds each figure to the specification, and compares the project's copy of the locked limits with the lock. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints.

## Release

`signoff run signoff/vga.toml --release` ran once, on a clean clone of 8e53f9a in the second build, and ended SIGNOFF PASS; it was not run again on this build. What stops a release is the items in `signoff/pending`, which are the project's own (keys with no colon) and which signoff does not judge: the companion range and the chain floorplan, the lowest step's input range at ss_cold, the string source at four crossings, the decision noise against the plan's budget, and CI's CPU time. The project cuts no release while they stand.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a file: leaf blocks, the core (vga_core), the test path (test_path) and the top (helvane_vga) |
| rtl/ | the test sequencer and its d_cosim wrapper |
| benches/ | ngspice decks and their post scripts |
| meas/ | measurements that the benches use (dB-linear range, Fourier amplitude, OP1dB, window judgement) |
| tests/ | unit tests of the measurements, the sequencer testbench around the models and its reset test, test cases and planted faults |
| flow/ | the sequencer through the kit's stock OpenROAD flow |
| signoff/ | sign-off configuration, the copy of the locked limits, and the pending list |
| model/ | the real-number models of the cascade (vga_model.sv) and the test path (test_path_model.sv), the model bench and the long records |
| layout/ | the core's layout script (KLayout, kit PCells), its plot, and the finger merge of the extraction |
| doc/ | datasheet with its curves and generated tables, design review, notes on each design failure, the crossings and the judge, records on the model |
