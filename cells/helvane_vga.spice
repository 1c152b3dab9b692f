* Helvane IF VGA top: core, test path and the test sequencer behind kit cells
.include sg13g2_stdcell.spice

.subckt helvane_vga inp inn outp outn vctrl iref clk rst_n test_en start
+ word7 word6 word5 word4 word3 word2 word1 word0 done vdd vss

* Analog
xcore inp inn outp outn vbridge iref ten tenb istr vg0 itest vdd vss vga_core
xtest outp outn vctrl vbridge istr vg0 itest tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ thsel rst strobe chop ten tenb cmp vdd vss test_path

* Routes between the core and the test path
cwire_vbridge vbridge vss 30f  ; wire load estimate
cwire_istr istr vss 20f  ; wire load estimate
cwire_vg0 vg0 vss 20f  ; wire load estimate
cwire_itest itest vss 20f  ; wire load estimate

* Tester inputs into the logic
xbuf_clk clk_b clk vdd vss sg13g2_buf_1
xbuf_rst rst_n_b rst_n vdd vss sg13g2_buf_1
xbuf_ten test_en_b test_en vdd vss sg13g2_buf_1
xbuf_start start_b start vdd vss sg13g2_buf_1
xbuf_cmp cmp_b cmp vdd vss sg13g2_buf_1
aadc [rst_n_b test_en_b start_b cmp_b clk_b] [d_rst_n d_test_en d_start d_cmp d_clk] seq_adc

* Sequencer
aseq [d_rst_n d_test_en d_start d_cmp d_clk]
+ [d_done d_active d_rst d_thsel d_strobe d_chop d_tap7 d_tap6 d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0
+ d_word7 d_word6 d_word5 d_word4 d_word3 d_word2 d_word1 d_word0] seq_logic
adac [d_done d_active d_rst d_thsel d_strobe d_chop d_tap7 d_tap6 d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0
+ d_word7 d_word6 d_word5 d_word4 d_word3 d_word2 d_word1 d_word0]
+ [a_done a_active a_rst a_thsel a_strobe a_chop a_tap7 a_tap6 a_tap5 a_tap4 a_tap3 a_tap2 a_tap1 a_tap0
+ a_word7 a_word6 a_word5 a_word4 a_word3 a_word2 a_word1 a_word0] seq_dac

* Logic outputs into the analog lines
xbuf_rst_det rst a_rst vdd vss sg13g2_buf_1
xbuf_thsel thsel a_thsel vdd vss sg13g2_buf_1
xbuf_strobe strobe a_strobe vdd vss sg13g2_buf_1
xbuf_chop chop a_chop vdd vss sg13g2_buf_1
xbuf_tap7 tap7 a_tap7 vdd vss sg13g2_buf_1
xbuf_tap6 tap6 a_tap6 vdd vss sg13g2_buf_1
xbuf_tap5 tap5 a_tap5 vdd vss sg13g2_buf_1
xbuf_tap4 tap4 a_tap4 vdd vss sg13g2_buf_1
xbuf_tap3 tap3 a_tap3 vdd vss sg13g2_buf_1
xbuf_tap2 tap2 a_tap2 vdd vss sg13g2_buf_1
xbuf_tap1 tap1 a_tap1 vdd vss sg13g2_buf_1
xbuf_tap0 tap0 a_tap0 vdd vss sg13g2_buf_1

* Analog enable stays low whenever test_en is low, clock or no clock
xand_ten ten test_en_b a_active vdd vss sg13g2_and2_1
xinv_ten tenb ten vdd vss sg13g2_inv_1

* Result to the tester
xbuf_done done a_done vdd vss sg13g2_buf_1
xbuf_word7 word7 a_word7 vdd vss sg13g2_buf_1
xbuf_word6 word6 a_word6 vdd vss sg13g2_buf_1
xbuf_word5 word5 a_word5 vdd vss sg13g2_buf_1
xbuf_word4 word4 a_word4 vdd vss sg13g2_buf_1
xbuf_word3 word3 a_word3 vdd vss sg13g2_buf_1
xbuf_word2 word2 a_word2 vdd vss sg13g2_buf_1
xbuf_word1 word1 a_word1 vdd vss sg13g2_buf_1
xbuf_word0 word0 a_word0 vdd vss sg13g2_buf_1

* Logic interface models
* One threshold at vdd/2: a band between in_low and in_high turns a slow
* clock edge into 0, X, 1, which Icarus counts as two rising edges.
.model seq_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=200p t_fall=200p
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/helvane_seq_cosim.vvp"] delay=300p
.ends helvane_vga
