Helvane sequencer in d_cosim under Icarus, kit cells on every line
* The d_cosim model and its ivlng use follow the XSPICE examples of the
* ngspice repository (examples/xspice/icarus_verilog).

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk=250n

* Supply
Vdd vdd 0 {vdd}

* Tester lines
* The clock stops after its 1466th pulse, which is the edge that starts clock
* 144 of step 0 in the second run, so the enable is dropped during a strobe.
Vclk clk_src 0 PULSE(0 {vdd} 0.5u 1n 1n {tclk/2-1n} {tclk} 1466)
Vrst rst_src 0 PWL(0 0 1u 0 1.001u {vdd})
Vten test_en_src 0 PWL(0 0 1.5u 0 1.501u {vdd} 368u {vdd} 368.001u 0)
Vstart start_src 0 PWL(0 0 3.1u 0 3.101u {vdd} 4.1u {vdd} 4.101u 0
+ 330.1u 0 330.101u {vdd} 331.1u {vdd} 331.101u 0)
Rclk clk_src clk 50
Rrst rst_src rst_n 50
Rten test_en_src test_en 50
Rstart start_src start 50

* Input cells
Xbclk clk_buf clk vdd 0 sg13g2_buf_1
Xbrst rst_n_buf rst_n vdd 0 sg13g2_buf_1
Xbten test_en_buf test_en vdd 0 sg13g2_buf_1
Xbstart start_buf start vdd 0 sg13g2_buf_1
Xbcmp cmp_buf cmp vdd 0 sg13g2_buf_1

* Comparator stand-in
* A flop on strobe latches NOT thsel, or 1 in steps 2 and 5, so those steps
* read above the upper threshold and fail.
Xnor2 quiet tap2 tap5 vdd 0 sg13g2_nor2_1
Xnand cmp_next thsel quiet vdd 0 sg13g2_nand2_1
Xlatch cmp cmp_b strobe cmp_next ten vdd 0 sg13g2_dfrbp_1

* Analog enable
Xand ten test_en active vdd 0 sg13g2_and2_1

* Sequencer
* One threshold for both levels: a band between them hands Icarus an X, and
* 0 to X to 1 is two rising edges for the sequencer's flops.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=200p t_fall=200p
.model sequencer d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/helvane_seq_cosim.vvp"] delay=300p

Ain [rst_n_buf test_en_buf start_buf cmp_buf clk_buf] [d_rst_n d_test_en d_start d_cmp d_clk] to_logic
Aseq [d_rst_n d_test_en d_start d_cmp d_clk]
+ [d_done d_active d_rst_det d_thsel d_strobe
+ d_tap7 d_tap6 d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0
+ d_word7 d_word6 d_word5 d_word4 d_word3 d_word2 d_word1 d_word0] sequencer
Aout [d_done d_active d_rst_det d_thsel d_strobe
+ d_tap7 d_tap6 d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0
+ d_word7 d_word6 d_word5 d_word4 d_word3 d_word2 d_word1 d_word0]
+ [a_done a_active a_rst_det a_thsel a_strobe
+ a_tap7 a_tap6 a_tap5 a_tap4 a_tap3 a_tap2 a_tap1 a_tap0
+ a_word7 a_word6 a_word5 a_word4 a_word3 a_word2 a_word1 a_word0] to_analog

* Output cells
Xbdone done a_done vdd 0 sg13g2_buf_1
Xbactive active a_active vdd 0 sg13g2_buf_1
Xbrstdet rst_det a_rst_det vdd 0 sg13g2_buf_1
Xbthsel thsel a_thsel vdd 0 sg13g2_buf_1
Xbstrobe strobe a_strobe vdd 0 sg13g2_buf_1
Xbtap7 tap7 a_tap7 vdd 0 sg13g2_buf_1
Xbtap6 tap6 a_tap6 vdd 0 sg13g2_buf_1
Xbtap5 tap5 a_tap5 vdd 0 sg13g2_buf_1
Xbtap4 tap4 a_tap4 vdd 0 sg13g2_buf_1
Xbtap3 tap3 a_tap3 vdd 0 sg13g2_buf_1
Xbtap2 tap2 a_tap2 vdd 0 sg13g2_buf_1
Xbtap1 tap1 a_tap1 vdd 0 sg13g2_buf_1
Xbtap0 tap0 a_tap0 vdd 0 sg13g2_buf_1
Xbword7 word7 a_word7 vdd 0 sg13g2_buf_1
Xbword6 word6 a_word6 vdd 0 sg13g2_buf_1
Xbword5 word5 a_word5 vdd 0 sg13g2_buf_1
Xbword4 word4 a_word4 vdd 0 sg13g2_buf_1
Xbword3 word3 a_word3 vdd 0 sg13g2_buf_1
Xbword2 word2 a_word2 vdd 0 sg13g2_buf_1
Xbword1 word1 a_word1 vdd 0 sg13g2_buf_1
Xbword0 word0 a_word0 vdd 0 sg13g2_buf_1

* Test path and tester loads
* A tap drives one DAC switch pair, and thsel, rst_det and strobe fan out
* across the detectors and the comparator.
Ctap7 tap7 0 10f
Ctap6 tap6 0 10f
Ctap5 tap5 0 10f
Ctap4 tap4 0 10f
Ctap3 tap3 0 10f
Ctap2 tap2 0 10f
Ctap1 tap1 0 10f
Ctap0 tap0 0 10f
Cthsel thsel 0 20f
Crstdet rst_det 0 20f
Cstrobe strobe 0 20f
Cactive active 0 5f
Cten ten 0 20f
Cdone done 0 5f
Cword7 word7 0 5f
Cword6 word6 0 5f
Cword5 word5 0 5f
Cword4 word4 0 5f
Cword3 word3 0 5f
Cword2 word2 0 5f
Cword1 word1 0 5f
Cword0 word0 0 5f

.control
set num_threads=1
save vdd clk test_en start rst_n cmp ten done active rst_det thsel strobe
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ word0 word1 word2 word3 word4 word5 word6 word7
tran 10n 370u 0 100n

let supply = vecmax(v(vdd))
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply
let n = length(time)
let first_run = time lt 329u
let first_edges = time[1,n-1] lt 329u

* Done and word of the first run
let done_seen = vecmax((v(done) gt half) * first_run)
let word_window = (time gt 326u) * (time lt 328u)
let word_value = 0
let word_clean = 1
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  let level = mean(v(word$bit) * word_window) / mean(word_window)
  if level > high
    let word_value = word_value + weight
  else
    if level > low
      let word_clean = 0
    end
  end
  let weight = 2 * weight
end

* Steps of the first run
* A step counts when its tap rose once and exactly two strobes rose while it
* was high.
let strobe_high = v(strobe) gt half
let strobe_rises = (strobe_high[1,n-1] - strobe_high[0,n-2]) gt 0.5
let steps_run = 0
foreach k 0 1 2 3 4 5 6 7
  let tap_high = v(tap$k) gt half
  let tap_rises = (tap_high[1,n-1] - tap_high[0,n-2]) gt 0.5
  let tap_count = mean(tap_rises * first_edges) * (n - 1)
  let strobe_count = mean(strobe_rises * tap_high[1,n-1] * first_edges) * (n - 1)
  if abs(tap_count - 1) < 0.01
    if abs(strobe_count - 2) < 0.01
      let steps_run = steps_run + 1
    end
  end
end

* Enable dropped at 368 us with the clock stopped
let before = (time gt 367.5u) * (time lt 367.99u)
let after = (time gt 368.01u) * (time lt 369.9u)
let drop_checks = 0
foreach line tap0 thsel strobe active ten
  if vecmin(v($line) + 10 * (1 - before)) > high
    let drop_checks = drop_checks + 1
  end
  if vecmax(v($line) * after) < low
    let drop_checks = drop_checks + 1
  end
end
let enable_drop_ok = drop_checks eq 10

if word_clean = 1
  echo "word_value = $&word_value"
end
echo "done_seen = $&done_seen"
echo "steps_run = $&steps_run"
echo "enable_drop_ok = $&enable_drop_ok"
.endc

.end
