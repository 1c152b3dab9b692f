Helvane IF VGA datasheet
========================

Helvane amplifies the 1 to 2 MHz IF of an always-on wake-up receiver with a gain that falls linearly in dB as vctrl rises. It is built on IHP SG13G2 sg13_lv MOS and works from 1.08 to 1.32 V and from -40 to 85 C. A production test mode checks eight gain steps against a window with a tester's 1 MHz tone and returns a pass/fail word.

Every figure here names where it comes from. "Extracted" means the drawn core's Magic extraction with every wiring capacitance and the fingers of each transistor merged into one multi-finger device (``make extracted``). The blocks around the core (the DAC string, the test path, the kit's logic cells) are schematic, with the kit's junction areas and estimated wire loads. "Model" means the real-number SystemVerilog model, whose parameters come from block simulations at the same corner. The tables of figures are generated from the logs of one CI run, named at their head.

How it works
------------

The cascade has six differential cells, AC-coupled through cap_cmim with their inputs biased through rhigh. C1 is a resistor-loaded pair sized for noise. C2 to C5 are the controlled cells. Each has an NMOS pair with a tail source, a diode-connected PMOS load on each side in parallel with a PMOS source that takes part of the side current, and an NMOS bridge between the two outputs. The bridge's source and drain both sit at the output common mode, so it carries no DC current, and in subthreshold its conductance rises exponentially with its gate voltage. The cell gain is

    A = gm_in / (gm_d + g_o + 2 g_b(vctrl))

and once 2 g_b is a few times gm_d the gain falls by 20 log10(e)/(n V_T) for each volt, about 260 dB/V per cell at 27 C for n = 1.3 (the model bench fits n = 1.21 at tt). C2 is three copies of the controlled cell in parallel for noise, so its law matches the others. C6 is a resistor-loaded pair with 20 dB of gain that takes the output swing, so no bridge sees a large signal. Every bias of the cascade is mirrored from iref, and the cascade has no feedback amplifier and no self-biased block. The test path's judge reference (below) is both, and brings its start-up and loop rows.

The test mode sets eight gain steps from a DAC of seven rppd units hung on the gate of a replica bridge. The replica is four bridge units, placed in common centroid among the bridges, diode-connected on a half-cell built from the controlled cells' unit devices. It carries the string current (6.73 uA at tt in the string bench on the extracted core, CI on 8e53f9a), and a matched mirror takes that current back out of the half-cell, so the half-cell's diode carries the cells' diode current. The replica's gate V_G0 therefore follows the bridge threshold, the common mode and vdd, and so do the taps. A signal detector on outp and outn and an identical reference detector on DC taps of a threshold string feed a latched comparator, which the sequencer strobes against the lower and the upper edge of the window in every step. The threshold string hangs from vdd and carries a current that a Banba current-mode bandgap on npn13G2 forces across rppd units of the same kind, through a cascoded sink, so each threshold is a ratio of rppd units times a bandgap voltage and the sheet resistance cancels; the reference is on only in test mode. The comparator's first stage has PMOS diode loads, so a device voltage sets its output level, and its gain is in the second stage. In the 16 clocks before each strobe the sequencer swaps the selected taps between the two reference followers at every clock (chop), so the reference detector's two devices take turns, as the tone makes the signal detector's do, and their mismatch averages out.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - input
     - differential IF input, AC-coupled inside (8 pF, 8 MOhm), characterised from 2 x 500 Ohm
   * - outp, outn
     - output
     - differential output, DC-coupled from C6, 100 fF load on each
   * - vctrl
     - input
     - gain control referred to vss, a higher voltage gives less gain
   * - iref
     - input
     - 10 uA reference current, sunk by the IP
   * - clk
     - input
     - 4 MHz test clock, used only in test mode
   * - rst_n
     - input
     - asynchronous reset of the sequencer, active low
   * - test_en
     - input
     - test mode; the sequencer is held in reset while it is low
   * - start
     - input
     - a rising edge starts the test. start is sampled on rising edges of clk through a synchroniser, so it must stay high across one of them at least, with the clock running (a pulse of one clock period or longer)
   * - word[7:0]
     - output
     - one bit for each step, 1 when the step passed
   * - done
     - output
     - the word is valid

Normal operation
----------------

With test_en low the bridges take vctrl through a T-switch, the test path draws nothing but leakage, and the clock may stop. The gain is highest at low vctrl, where the bridges are off. The dB-linear range begins at the top of the range, whose vctrl moves with the corner (table below), and the gain then falls by about 66 dB as vctrl rises. The law is steep, about 1 dB for each mV of vctrl over four cells, so its position also moves with the supply. vctrl is referred to vss while the cells' common mode follows vdd, and at a fixed vctrl the gain at the top changes by the amount in the row "gain change for +1 mV of vdd" for each mV of supply. A system that holds a gain with vctrl alone must therefore close its own loop around the VGA, as the receiver's AGC does. A control input referred to the replica would remove this dependence.

The vctrl pin takes under 1 nA with vctrl at 0 V and the core's bridge gates on the line (row "vctrl pin leakage"). Its current rises as vctrl nears vdd, and at ff_hot it passes 1 nA there (vctrl swept from 0 V to vdd with the test mode idle, extracted core and schematic test path, outside CI).

Current budget
~~~~~~~~~~~~~~

The split below is the design's, from the mirror ratios at iref = 10 uA, and sums to 299 uA in normal use. The measured total at tt with the test mode idle is in the row "supply current" of the table below, on the extracted core with the schematic test path and logic cells. It lies below the sum of the ratios, and the difference has not been broken down by block. The test path's current while active is measured by the judge bench.

.. list-table::
   :header-rows: 1

   * - Block
     - Current (uA)
   * - C1
     - 60
   * - C2 (three controlled cells)
     - 45
   * - C3, C4, C5
     - 15 each
   * - C6
     - 70
   * - replica half-cell
     - 30
   * - bias: iref, two reference branches, three common-mode references
     - 36
   * - DAC string source and its reference branch (kept on in normal use)
     - 13.4
   * - test path while active (detectors, comparator, threshold string, judge reference)
     - off in normal use, measured while active in the table below

Performance
-----------

.. include:: datasheet_figures.rst

The noise at the top is dominated by C1's pair and load and the input rhigh; the noise bench prints each group's share. The step-gain sigma in the last row of the mismatch table is the spread of each step's gain over the six fixed-seed samples at tt. It includes the replica's own mismatch, which moves every step together.

Curves
------

The curves are drawn by ``make plots`` (scripts/plots.py) from the logs and tables of the same CI run as the tables above, and the layout plot from the GDS that ``make layout`` draws.

.. image:: gain_law.png

Gain at 1 MHz against vctrl at the four corners, extracted core (law bench). The dots mark the ends of the dB-linear range.

.. image:: response.png

Response at the top of the range, 100 fF on each output (law bench, extracted core).

.. image:: noise.png

Input-referred noise at 1 MHz along the range, every 10 dB of gain from the top (noise bench, extracted core, schematic DAC string).

.. image:: compression.png

Gain against differential output level at 2 MHz at the top of the range (compression bench, extracted core).

.. image:: test_levels.png

Output level of each test step against the window at each corner (whole circuit with the sequencer in d_cosim). At tt the steps carry the tester's tones, which give 160 mVpp there. At the other corners the whole runs carry near-edge tones instead, placed 1.5 dB either side of a window edge from that corner's own step gains, so four steps lie outside the window by design (the table's four passed steps) and each bit must match the side that its level lies on.

.. image:: judge_thresholds.png

The judge's measured flip levels against the window edges at each corner, at four tone phases 45 degrees apart (judge bench, extracted core, schematic test path).

The judge bench's transient is noiseless. The decision noise is an estimate: .noise of the detectors and the comparator in acquisition, with the kT/C that each step freezes on the reference gates and the storage nodes, referred to the tone level through the detectors' slope at each edge (benches/judge_noise.sp, schematic test path, outside CI on 3c00283). It is 0.09 (ss_cold) to 0.21 dB rms (ff_hot) at the lower edge, 0.14 dB rms at tt, and 0.03 to 0.06 dB rms at the upper edge, against 1.5 dB between each bit step and its edge. At the lower edge that is more than the plan's 0.1 dB rms budget away from ss_cold (signoff/pending).

Test mode
---------

The tester sets test_en, drives a 1 MHz differential tone and pulses start. The sequencer synchronises start, turns the test path on, and runs a warm-up of 32 clocks with tap0 selected and the detectors in reset, so the comparator's bias and offset storage settle before the first step. It then runs eight steps of 160 clocks each, tap0 first. The word is valid when done rises, 1312 clocks (328 us at 4 MHz) after the run began.

.. list-table:: Timing of one step, in clocks of 250 ns from the step's start
   :header-rows: 1

   * - Clocks
     - Action
   * - 0 to 15
     - tap selected, detectors in reset, comparator offset stored (rst_det high)
   * - 16 to 80
     - detectors acquire the tone against the lower threshold; chop high at the even clocks 64 to 78
   * - 80
     - strobe against the lower threshold
   * - 81 to 144
     - upper threshold selected (thsel high); chop high at the even clocks 128 to 142
   * - 144
     - strobe against the upper threshold, the step's bit is stored
   * - 145 to 159
     - idle until the next step

A step passes when its output lies between 113.3 and 226.0 mVpp (160 mVpp within 3 dB). The tone of each step is set so that the whole circuit gives 160 mVpp at tt and 27 C, and the tester holds it for the whole step.

.. list-table:: Tone levels, generated by ``make tone-levels`` from the whole circuit at tt
   :header-rows: 1

   * - Step
     - Tone at the source (mVpp, differential)
   * - 0
     - 1.218
   * - 1
     - 1.578
   * - 2
     - 2.069
   * - 3
     - 2.747
   * - 4
     - 3.691
   * - 5
     - 5.027
   * - 6
     - 6.934
   * - 7
     - 9.738

When test_en falls, the analog enable falls with it through a kit AND cell, whatever the sequencer's state and with or without the clock. The enable-drop bench stops the clock in step 1 and drops test_en; the rows on the bridge line and the test path current after the drop are in the table above.

The model
---------

vga_model.sv is a real-number model of the cascade for top-level simulations. Each controlled cell follows the equation above with the bridge's charge-based law, each coupling pair is a highpass into the next cell's input, C6 has a soft limit, and the extracted wiring enters by the Miller theorem. Its parameters come from block simulations at the corner (model bench), and the rows compare its gain with the extracted core across the range and give its own gain at the top. The sequencer's self-checking testbench runs around the model with a real-number model of the test path, and the records too long for CI run on the model.

.. include:: model_records.rst

Layout
------

.. image:: core_layout.png

The core (six cells, coupling pairs, bias mirrors and the replica) is drawn by layout/draw_core.py from the kit's PCells. It passes the kit's DRC with no error and matches its schematic in LVS (``signoff/core.toml``).

Open items
----------

What is not met is listed in signoff/pending, which CI prints. The release run and its result are in the README.
