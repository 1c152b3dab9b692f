# Helvane IF VGA

Helvane is an analog-controlled, dB-linear IF variable-gain amplifier for the 1 to 2 MHz IF of an always-on wake-up receiver. It is built on IHP SG13G2 sg13_lv MOS at 1.2 V. Six AC-coupled differential cells form the cascade, and four of them carry the gain law. Each controlled cell has an NMOS bridge across its outputs, biased in subthreshold, whose conductance rises exponentially with vctrl, so the gain falls in dB linearly with no exponential generator. A production test mode sets eight gain steps from an on-chip DAC referred to a replica bridge, judges the tester's 1 MHz tone with two matched peak detectors and a latched comparator, and returns a pass/fail word from a SystemVerilog sequencer.

```
 inp/inn ─AC─[C1 fixed]─AC─[C2]─AC─[C3]─AC─[C4]─AC─[C5]─AC─[C6 fixed]─┬─► outp/outn (100 fF each)
                             ▲     ▲     ▲     ▲                       │
                             └─────┴─vbridge─────┘                      AC
            vctrl ──► [mux] ◄── DAC taps ◄──[rppd string]── thresholds ─► [reference detector]
                                              │                          [signal detector] ◄┘
 iref ──► [bias mirrors] ──► tails, CM, istr  [replica bridge on a replica half-cell]   │
                                                                              [latched comparator]
          clk, rst_n, test_en, start ──► [sequencer, SystemVerilog, d_cosim] ◄──────────┘
                                                └──► word[7:0], done
```

## Results

Figures from the schematic (kit transistors, junction areas and estimated wire loads, no layout), worst over the four corners tt, ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C). They come from the `signoff run signoff/vga.toml` of CI on this commit, whose report is build/signoff/vga/report.json. The datasheet (doc/datasheet.rst) gives every corner.

| row | limit | worst | at | status |
|---|---|---|---|---|
RESULT_ROWS

The core is not drawn yet, so the rows that the specification sets on extracted transistors are met on the schematic only, and that item stays open in `signoff/pending` with every other unmet row and unbuilt part. A whole CI run took CI_MINUTES minutes on 8 cores.

## Commands

The main job runs the whole circuit at typical, with the sequencer in d_cosim, and prints each step's output level, gain and bit:

    make whole

The tests (the measurement code's known-answer tests):

    make test

CI (`.ci/run`) installs what it needs, builds the sequencer, runs the tests, and then runs `signoff run` on every configuration in `signoff/`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine. It runs the benches at the corners and under mismatch, holds each figure to the specification, and compares the project's copy of the locked limits with the lock. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a file: leaf blocks, the core (vga_core), the test path (test_path) and the top (helvane_vga) |
| rtl/ | the test sequencer and its d_cosim wrapper |
| benches/ | ngspice decks and their post scripts |
| meas/ | measurements that the benches use (dB-linear range, Fourier amplitude, OP1dB, window judgement) |
| tests/ | unit tests of the measurements, the sequencer's Icarus benches, test cases |
| flow/ | the sequencer through the kit's stock OpenROAD flow |
| signoff/ | sign-off configuration, the copy of the locked limits, and the pending list |
| doc/ | design review, datasheet and design notes |
