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

The figures are the worst over the four corners tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C), and over the fixed-seed mismatch samples where a row has them. They come from the whole `signoff run signoff/vga.toml` of the CI run on commit 0c0e7a9 (SIGNOFF OPEN), whose circuits and benches are the ones here. The analog rows are from the schematic (kit transistors and passives, the kit's junction areas, estimated wire loads, no layout). The sequencer rows are from Icarus and from the routed netlist of the stock flow. The datasheet (doc/datasheet.rst) gives every corner.

| row | limit | worst | at | status |
|---|---|---|---|---|
| dB-linear range (dB) | at least 30 | 65.4 | ss_cold | met, schematic |
| dB-linear range under mismatch, 8 samples (dB) | at least 30 | 66.3 | tt, sample 5 | met, schematic |
| gain at the top of the range (dB) | at least 32 | 38.3 | ss_hot | met, schematic |
| -3 dB bandwidth at the top (MHz) | at least 15 | 26.8 | ss_hot | met, schematic |
| input-referred noise at 1 MHz at the top (nV/rtHz) | at most 12 | 9.90 | ss_hot | met, schematic |
| output -1 dB compression at 2 MHz (mVpp) | at least 250 | 510 | ff_hot | met, schematic |
| supply current, test mode idle (uA) | at most 400 at tt | 248 | tt | met, schematic |
| test steps that pass (whole circuit, d_cosim) | 8 at tt | 8 | tt | met, schematic |
| test steps judged | 8 | 8 | every corner | met, schematic |
| misjudged steps | 0 | 0 | every corner | met, schematic |
| misjudged steps under mismatch, 6 samples | 0 | 0 | tt, every sample | met, schematic |
| model against transistors over the range (dB) | at most 0.5 | 0.079 | ss_cold | met, schematic |
| sequencer bench failures | 0 | 0 | | met, Icarus |
| unknown outputs after reset | 0 | 0 | | met, Icarus |
| routing violations of the sequencer | 0 | 0 | | met, stock flow |
| setup slack, slow and fast with 5% derate (ns) | at least 0 | 18.5 | slow | met, routed netlist |
| hold slack, slow and fast with 5% derate (ns) | at least 0 | 0.132 | fast | met, routed netlist |
| judge: wrong bits at 1.5 dB from each edge | 0 | 0 | every corner | met, schematic |
| judge under mismatch, 4 samples | 0 | 0 | tt, every sample | met, schematic |
| bridge minus vctrl after test_en drops (mV) | at most 1 | 0.0006 | ss_hot | met, schematic |
| test path current after test_en drops (uA) | at most 2 | 0.12 | ff_hot | met, schematic |
| replica V_ocm minus the cells' mean (mV) | at most 0.3 at tt | 0.39 | tt | missed, open |
| stretch: dB-linear range at tt (dB) | at least 40 | 66.9 | tt | met, schematic |
| stretch: noise at tt (nV/rtHz) | at most 8 | 7.62 | tt | met, schematic |

The judge, enable-drop and replica rows are the project's own: the judge bench at 1.5 dB either side of each window edge, the enable drop with the clock stopped, and the replica's V_ocm budget. The stretch rows are printed and gate nothing. The core is not drawn yet, so the rows that the specification sets on extracted transistors are met on the schematic only. That item stays open in `signoff/pending`, which lists every unmet row and unbuilt part, and CI prints it. A whole CI run takes about 26 to 28 minutes on 8 cores (1584 s and 1594 s in the last two runs).

The design has no feedback amplifier and no self-biased block, since every bias is mirrored from iref, so there is no stability or start-up row. It has no memory.

## Commands

The main job runs the whole circuit at typical on the extracted core, with the sequencer in d_cosim, and prints each step's output level, gain and bit. It takes about 18 minutes on one core, says so when it starts, and fails only when the run gives no figures:

    make whole

The tests (the measurement code's known-answer tests), which install pytest and numpy from PyPI where the machine lacks them:

    make test

CI (`.ci/run`) builds the sequencer and the core's layout from source, runs `make test`, and then runs `signoff run` on every configuration in `signoff/`: `vga.toml` (every row of the specification, with the drawn core extracted) and `core.toml` (the drawn core alone, with DRC, LVS and extraction). It prints the open rows and its wall and CPU time.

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
| model/ | the real-number model of the cascade (vga_model.sv) and its model bench |
| doc/ | datasheet, design review and the notes on each design failure |
