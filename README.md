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

The figures are the worst over the four corners tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C), and over the fixed-seed mismatch samples where a row has them. They come from CI on a clean clone of commit {COMMIT} ({VERDICTS}). Every analog bench of the core simulates the drawn core's extraction: Magic's netlist with every wiring capacitance, and the fingers of each transistor merged into one multi-finger device (`make extracted`). The test path, DAC string and logic cells around it are schematic, and the judge reference and comparator benches simulate the test path's blocks alone. The sequencer rows are from Icarus and from the routed netlist of the stock flow. The datasheet (doc/datasheet.rst) gives every figure at every corner from the same run.

{RESULTS_TABLE}

The judge, near-edge, enable-drop, leakage, settling, replica, string, model-gain, comparator and reference rows are the project's own. The stretch rows are printed and gate nothing. The planted faults (a C1 load slip drawn and netlisted, seen both by the transistors' gain at the top and by the model's, swapped threshold pairs, an inverted upper decision and a word bit stuck at 1 in the sequencer) each fail their row. The core alone, in its own configuration (`signoff/core.toml`), passes DRC with no errors and LVS with a match, and its planted layout fault is caught by LVS. The drawn core is 428 by 428 um (183,349 um2).

Outside CI, the judge ran at the eleven crossings of the ranges and under four fixed-seed mismatch samples at three of them (doc/crossings.rst): no wrong bit anywhere, worst edge 0.324 dB at fs, -40 C, 1.32 V, and at most 0.340 dB in any sample. At ss, -40 C, 1.08 V with bcs passives and at ff, 85 C, 1.32 V with wcs passives, where the judge of the second build sat 1.430 and 1.347 dB from an edge with up to 16 wrong bits in a sample, it now gives 0.216 and 0.111 dB with none. A 1 mV offset on one reference detector device moves the lower flip at tt by 0.009 dB (0.36 dB before the chop). The decision noise is an estimate, 0.09 to 0.21 dB rms at the lower edge (datasheet). The judge's mismatch samples at ss_hot run outside CI for CPU time.

`signoff/pending` lists what is still open, and CI prints it: the companion range and the chain floorplan, which are planned and not built; the lowest step's input range at ss_cold; the string source at four crossings (worst -59.7 mV at sf, -40 C, 1.32 V); the decision noise against the plan's 0.1 dB rms budget; and CI's CPU time.

## CI time

CI on 8 cores took {WALL} s ({WALL_MIN} minutes) of wall time and {CPU} CPU-minutes on {COMMIT}, against 150 CPU-minutes for a small machine, so on two cores it would take at least {TWO_CORE} minutes and pass the 120-minute limit. The table below is CI's own split by bench on that run, against which every addition is held; the judge's twelve runs (four corners, four samples at tt and four at ff_hot) and the ten whole-circuit runs are most of it. {CPU_HISTORY}

{CPU_TABLE}

The judge reference's 72 HBTs and the chop's 16 swaps before each strobe lengthen every judge and whole-circuit run. Four tone phases in place of eight halved the judge's bits run (each phase and the one 180 degrees on gave the same flips within 0.03 dB). A smooth chop source saved 19% of the bits run's time points but moved a flip by 0.19 dB, and the KLU solver gave NaN in the HBTs, so both were dropped (doc/design_failures.rst). The lever left is a shorter test step in the sequencer (the strobes 16 us after each release), which would shorten every judge and whole-circuit run together; it is listed in signoff/pending as ci_cpu_time.

The cascade's biases are all mirrored from iref. The test path's judge reference is self-biased and has a feedback amplifier, so it brings its own rows: start-up (the string current after a supply ramp from 0 V and after ten rises on a live supply, at least 3 uA, and settled within 0.04% 12 us after ten rises), its current with ten low, its mirror and amplifier headroom, and the phase margin of its loop (at least 45 degrees, from a double-injection AC analysis), all at every corner. The design has no memory.

## Commands

The main job draws and extracts the core, runs the whole circuit at typical on it with the sequencer in d_cosim, and prints each step's output level, gain and bit. It takes about 9 minutes on one core ({WHOLE_TT} CPU-minutes for the whole run at tt in CI, with the judge reference and the chop in the test path), says so when it starts, and fails only when the run gives no figures:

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
