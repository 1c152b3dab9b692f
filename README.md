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

The figures are the worst over the four corners tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C), and over the fixed-seed mismatch samples where a row has them. They come from CI on a clean clone of commit 8e53f9a (both configurations SIGNOFF PASS). CI on a clean clone of ece03ae, after the two models took one shared parameter-file reader and the mux cell got comments, passed again with every figure the same; later commits change only documents. Every analog bench simulates the drawn core's extraction: Magic's netlist with every wiring capacitance, and the fingers of each transistor merged into one multi-finger device (`make extracted`). The test path, DAC string and logic cells around it are schematic. The sequencer rows are from Icarus and from the routed netlist of the stock flow. The datasheet (doc/datasheet.rst) gives every figure at every corner from the same run.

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
| sequencer testbench failures around the model | 0 | 0 | | met, Icarus |
| unknown outputs after reset | 0 | 0 | | met, Icarus |
| routing violations of the sequencer | 0 | 0 | | met, stock flow |
| setup slack, slow and fast with 5% derate (ns) | at least 0 | 18.63 | | met, routed netlist |
| hold slack, slow and fast with 5% derate (ns) | at least 0 | 0.133 | | met, routed netlist |
| judge: wrong bits at 1.5 dB from each edge | 0 | 0 | every corner | met, extracted core |
| judge under mismatch, 4 samples | 0 | 0 | tt, every sample | met, extracted core |
| judge under mismatch at ff_hot, 4 samples | 0 | 0 | ff_hot, every sample | met, extracted core |
| judge: worst flip level from its window edge (dB) | at most 1.0 | 0.448 | ss_hot | met, extracted core |
| near-edge steps whose bit disagrees with their side | 0 | 0 | every corner | met, extracted core |
| bridge minus vctrl after test_en drops (mV) | at most 1 | 0.0023 | ss_cold | met, extracted core |
| test path current after test_en drops (uA) | at most 2 | 0.0081 | ss_hot | met, extracted core |
| vctrl pin leakage in normal use, vctrl at 0 V (nA) | at most 1 | 0.63 | ff_hot | met, extracted core |
| bridge line at the end of a step's reset (mV) | at most 0.1 | 0.002 | ff_hot | met, extracted core |
| replica V_ocm minus the cells' mean (mV) | at most 0.3 at tt | 0.046 | tt | met, extracted core |
| string source margin over vdsat + 50 mV (mV) | at least 0 | 11.2 | ff_hot | met, extracted core |
| stretch: dB-linear range at tt (dB) | at least 40 | 66.2 | tt | met, extracted core |
| stretch: noise at tt (nV/rtHz) | at most 8 | 8.07 | tt | missed, extracted core |

The judge, near-edge, enable-drop, leakage, settling, replica, string and model-gain rows are the project's own. The stretch rows are printed and gate nothing. The planted faults (a C1 load slip drawn and netlisted, seen both by the transistors' gain at the top and by the model's, swapped threshold pairs, an inverted upper decision and a word bit stuck at 1 in the sequencer) each fail their row. The core alone, in its own configuration (`signoff/core.toml`), passes DRC with no errors and LVS with a match, its planted layout fault is caught by LVS, and it gives at least 37.7 dB at the top on Magic's netlist with every finger a device of its own. The drawn core is 428 by 428 um (183,349 um2).

The judge's mismatch samples at ss_hot run outside CI, because they would take CI past its CPU budget. On ae29428 they gave no wrong bit (worst edge 0.72 dB, doc/judge_notes.rst). `signoff/pending` lists what is still open, and CI prints it: the judge at one crossing (1.067 dB at ss, 27 C, 1.08 V with bcs passives, no wrong bit, judge bench outside CI on 51bd3e7), the lowest step's input range at ss_cold, the string source at three crossings, a first-cut target of the plan, and the independent review of this build's changes.

CI on 8 cores took 1808 s (30 minutes) of wall time and 183.2 CPU-minutes on ece03ae, and 1739 s and 175.3 CPU-minutes on 8e53f9a (1695 s and 165.7 CPU-minutes on 5f113b7, before the judge's mismatch samples at ff_hot joined), of which the ten whole-circuit runs, the four near-edge runs and the twelve judge runs are most.

The cascade's biases are all mirrored from iref. The test path's judge reference is self-biased and has a feedback amplifier, so it brings its own rows: start-up (the string current after a supply ramp from 0 V and after ten rises on a live supply, at least 3 uA, and settled within 0.04% 12 us after ten rises), its current with ten low, its mirror and amplifier headroom, and the phase margin of its loop (at least 45 degrees, from a double-injection AC analysis), all at every corner. The design has no memory.

## Commands

The main job draws and extracts the core, runs the whole circuit at typical on it with the sequencer in d_cosim, and prints each step's output level, gain and bit. It takes about 6 minutes on one core, says so when it starts, and fails only when the run gives no figures:

    make whole

The tests (the measurement code's known-answer tests and the model's), which install pytest, numpy and matplotlib from PyPI where the machine lacks them:

    make test

CI (`.ci/run`) builds the sequencer, the core's layout and its extraction from source, runs `make test`, and then runs `signoff run` on every configuration in `signoff/`: `vga.toml` (every row of the specification, with the drawn core extracted) and `core.toml` (the drawn core alone, with DRC, LVS and extraction). It prints the open rows and its wall and CPU time.

Outside CI, `make crossings` runs the shortest benches at the crossings of the ranges, `make model-records` runs the long records on the model at every corner (about 64 CPU-minutes, results in doc/model_records.rst), and `make plots` and `make datasheet-figures COMMIT=...` draw the datasheet's curves and tables from the last signoff run.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine. It runs the benches at the corners and under mismatch, holds each figure to the specification, and compares the project's copy of the locked limits with the lock. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints.

## Release

`signoff run signoff/vga.toml --release` ran once, on a clean clone of 8e53f9a after its CI run, and ended SIGNOFF PASS: 29 of 29 rows, 5 of 5 planted faults and the lock (1333 s for the rows). Every row of the specification and of the project is met on the corners that CI runs, so signoff sees nothing open. What stops a release is exactly the items in `signoff/pending`, which are the project's own (keys with no colon) and which signoff does not judge: the judge at one crossing, the lowest step's input range at ss_cold, the string source at three crossings, the mirror rule of the plan, and the independent review of this build's changes. The project cuts no release while they stand. An earlier release run on 5f113b7 failed one planted fault because two fault builds drew the core at once and raced on the kit's temporary file (doc/design_failures.rst, "Layout builds racing on the kit's temporary file"); `make layout` now gives each build its own temporary folder.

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
