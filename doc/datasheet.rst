Helvane IF VGA datasheet
========================

Helvane amplifies the 1 to 2 MHz IF of an always-on wake-up receiver with a gain that falls linearly in dB as vctrl rises. It is built on IHP SG13G2 sg13_lv MOS at 1.2 V (1.08 to 1.32 V, -40 to 85 C) and draws 248 uA at tt.

This datasheet still describes the first build and its schematic run. Since then the core has been drawn and every bench simulates its extraction, the test path has a threshold string of its own and a four-unit replica, the DAC steps are 2.5 dB, and the sequencer has a warm-up before step 0. The figures of the design as built are in the README's results table, and the rewrite of this datasheet is listed in signoff/pending. Every figure below is from the schematic: kit transistors and passives, the kit's junction areas, and estimated wire loads. Figures at the four corners come from the CI run of ``signoff run signoff/vga.toml`` on commit 0c0e7a9 (report build/signoff/vga/report.json), unless a row names another run.

How it works
------------

The cascade has six differential cells, AC-coupled through cap_cmim with their inputs biased through rhigh. C1 is a resistor-loaded pair sized for noise. C2 to C5 are the controlled cells. Each has an NMOS pair with a tail source, a diode-connected PMOS load on each side in parallel with a PMOS source that takes 27% of the side current, and an NMOS bridge between the two outputs. The bridge's source and drain both sit at the output common mode, so it carries no DC current, and in subthreshold its conductance rises exponentially with its gate voltage. The cell gain is

    A = gm_in / (gm_d + g_o + 2 g_b(vctrl))

and once 2 g_b is a few times gm_d the gain falls by about 20 log10(e)/(n V_T) for each volt, 260 dB/V per cell. C2 is three copies of the controlled cell in parallel (45 uA) for noise, so its law matches the others. C6 is a resistor-loaded pair with a PMOS source that takes the output swing, so no bridge sees a large signal.

The test mode sets eight gain steps from an rppd string DAC anchored at a replica bridge. The replica is a diode-connected bridge unit on a half-cell built from the controlled cell's unit devices, carrying the string current (1.7 uA at tt). A matched mirror takes that current back out of the half-cell output, so the half-cell diode carries the cells' diode current. The taps therefore follow the bridge threshold, V_ocm and vdd. The string current and its sink stay on in normal use (3.4 uA), so the DAC's nodes already rest at their test levels when the test starts. A signal detector on outp and outn and an identical reference detector on DC threshold taps feed a latched comparator, and the sequencer strobes it against the lower and the upper edge of the window in every step.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - input
     - differential IF input, AC-coupled inside (8 pF, 8 MOhm), driven from 2 x 500 Ohm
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
     - 4 MHz test clock
   * - rst_n
     - input
     - asynchronous reset of the sequencer, active low
   * - test_en
     - input
     - test mode; the sequencer is held in reset while it is low
   * - start
     - input
     - starts the eight-step sequence
   * - word[7:0]
     - output
     - one bit for each step, 1 when the step passes
   * - done
     - output
     - the word is valid

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - dB-linear range (dB)
     - at least 30
     - 66.9
     - 65.4
     - 66.6
     - 67.2
   * - gain at the top of the range (dB)
     - at least 32
     - 43.9
     - 49.3
     - 38.3
     - 40.1
   * - -3 dB bandwidth at the top (MHz)
     - at least 15
     - 27.4
     - 28.1
     - 26.8
     - 27.2
   * - vctrl at the top of the range (V)
     -
     - 0.987
     - 0.891
     - 0.822
     - 1.100
   * - input-referred noise at 1 MHz at the top (nV/rtHz)
     - at most 12
     - 7.62
     - 5.78
     - 9.90
     - 9.87
   * - output -1 dB compression at 2 MHz (mVpp differential)
     - at least 250
     - 611
     - 726
     - 584
     - 510
   * - C6 alone, -1 dB compression (mVpp)
     - 350 at ss_cold (plan)
     - 1170
     - 1227
     - 1038
     - 982
   * - gain change for +1 mV of vdd at the top (dB)
     -
     - 0.61
     - 0.75
     - 0.52
     - 0.52
   * - supply current, test mode idle (uA)
     - at most 400 at tt
     - 248
     -
     -
     -
   * - model against transistors over the range (dB)
     - at most 0.5
     - 0.04
     - 0.08
     - 0.03
     - 0.03

 The stretch rows are printed only: the range exceeds 40 dB at tt, and the noise at tt is 7.62 against the 8 nV/rtHz stretch.

The law is steep, so its position moves with the supply. vctrl is referred to vss while the cells' common mode follows vdd, and at a fixed vctrl the gain at the top moves by 0.5 to 0.75 dB for each mV of vdd. The top of the range lies at 0.82 to 1.10 V of vctrl over the corners. A system that holds a gain with vctrl alone must therefore close its own loop around the VGA, as the receiver's AGC does. A control input referred to the replica would remove this dependence and is the first mode to add.

At the top of the range the noise at tt is 7.6 nV/rtHz. C1's pair gives 6.0, its load 1.9, the input rhigh 1.3 and the C1 to C2 rhigh 0.4 nV/rtHz, and C2 to C5 add the rest.

.. image:: gain_law.png

The curve is the law bench's gain at 1 MHz at each corner (made by scripts/plots.py from the tables of the same signoff run).

Test mode
---------

The tester sets test_en, drives a 1 MHz tone and pulses start. Each step lasts 160 clocks (40 us at 4 MHz). The step's tap is selected and the detectors are held in reset for the first 4 us, the comparator is strobed against the lower threshold at 20 us, and the reference detector then moves to the upper threshold and is strobed at 36 us. A step passes when its output lies between 113.3 and 226.0 mVpp (160 mVpp within 3 dB). The word is valid when done rises, 320 us after the first step started.

The tone of each step is set so that the whole circuit gives 160 mVpp at tt and 27 C. The levels are in tests/cases/whole_tones.inc, written by scripts/tone_levels.py from the whole circuit.

The steps in the CI run at tt:

.. list-table::
   :header-rows: 1

   * - Step
     - Tone (mVpp at the source)
     - Output at tt (mVpp)
     - Gain at tt (dB)
     - Bit at tt
   * - 0
     - 1.017
     - 160.0
     - 43.95
     - 1
   * - 1
     - 1.184
     - 160.0
     - 42.63
     - 1
   * - 2
     - 1.384
     - 160.0
     - 41.27
     - 1
   * - 3
     - 1.626
     - 160.1
     - 39.88
     - 1
   * - 4
     - 1.917
     - 160.1
     - 38.45
     - 1
   * - 5
     - 2.272
     - 160.2
     - 36.98
     - 1
   * - 6
     - 2.702
     - 160.3
     - 35.48
     - 1
   * - 7
     - 3.232
     - 160.5
     - 33.94
     - 1

Away from tt the gain of each step moves, and steps fall outside the window, as they must. The figures of merit are that every step is judged and none is misjudged (more than 1.5 dB from an edge with the wrong bit).

The whole circuit at each corner and in the six mismatch samples at tt (the same CI run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Outputs of steps 0 to 7 (mVpp)
     - Passed
     - Judged
     - Misjudged
     - Replica V_ocm error (mV)
   * - tt
     - 160, 160, 160, 160, 160, 160, 160, 161
     - 8
     - 8
     - 0
     - -0.39
   * - ss_cold
     - 289, 270, 254, 238, 222, 207, 192, 178
     - 5
     - 8
     - 0
     - -0.77
   * - ss_hot
     - 79, 80, 80, 81, 82, 83, 84, 85
     - 0
     - 8
     - 0
     - -0.18
   * - ff_hot
     - 89, 92, 95, 98, 102, 106, 110, 115
     - 4
     - 8
     - 0
     - -0.37
   * - tt, sample 1
     - 165, 165, 165, 165, 165, 165, 165, 165
     - 8
     - 8
     - 0
     - -0.77
   * - tt, sample 2
     - 155, 154, 154, 154, 154, 154, 154, 154
     - 8
     - 8
     - 0
     - -0.49
   * - tt, sample 3
     - 166, 166, 166, 167, 167, 167, 167, 168
     - 8
     - 8
     - 0
     - 0.55
   * - tt, sample 4
     - 155, 155, 154, 154, 154, 154, 154, 153
     - 8
     - 8
     - 0
     - -1.22
   * - tt, sample 5
     - 169, 170, 170, 170, 171, 171, 171, 171
     - 8
     - 8
     - 0
     - -1.48
   * - tt, sample 6
     - 198, 200, 201, 202, 204, 205, 207, 209
     - 8
     - 8
     - 0
     - -1.85

The replica column is the replica's V_ocm minus the mean V_ocm of C2 to C5, 10 to 20 us into step 0.

The judge bench drives the test path alone with the sequencer's timing, at 1.5 dB either side of each window edge (95.2, 134.4, 190.5 and 269.0 mVpp), each at four tone phases, and once with a 17 mV differential offset at C6's output. Its stand-ins for the core are an ideal string current (1.7 uA), the replica gate at 0.987 V, and a tone source with C6's output resistance (20 kOhm) and common mode (0.86 V), all at their tt values. It must give no wrong bit at any corner and in four mismatch samples.

When test_en falls the analog enable falls with it through a kit AND cell, whatever the sequencer's state. The enable_drop bench stops the clock in the middle of step 1 and then drops test_en. In the CI run the bridges returned to vctrl within 1 uV at every corner, and the test path's current fell from 27 to 31 uA to at most 0.12 uA (ff_hot).

What is not done
----------------

The core has no layout, so the extracted rows, the layout fault, and the replica's common-centroid placement are open. The replica's V_ocm lies 0.52 mV from the cells' mean at tt against the 0.3 mV budget. The crossings outside CI have not been run. signoff/pending lists these and the first-cut targets of the plan that are missed.
