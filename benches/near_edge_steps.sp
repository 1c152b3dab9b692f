Helvane near-edge steps: core and test path in test mode, one tap at a time
.include cells/vga_core.spice
.include cells/test_path.spice

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u

* Tester tone, 2 x 500 Ohm. Its sine amplitude is set for each tap by the
* control block that follows this deck.
Vcm cm 0 0.6
Vsp srcp cm dc 0 ac 0.5 sin(0 0 1meg)
Vsn srcn cm dc 0 ac -0.5 sin(0 0 1meg)
Rsp srcp inp 500
Rsn srcn inn 500

* static lines, 50 Ohm
Vten ten_src 0 {vdd}
Vtenb tenb_src 0 0
Vrst rst_src 0 0
Vthsel thsel_src 0 0
Vstrobe strobe_src 0 0
Vchop chop_src 0 0
Vtap0 tap0_src 0 0
Vtap1 tap1_src 0 0
Vtap2 tap2_src 0 0
Vtap3 tap3_src 0 0
Vtap4 tap4_src 0 0
Vtap5 tap5_src 0 0
Vtap6 tap6_src 0 0
Vtap7 tap7_src 0 0
Rten ten_src ten 50
Rtenb tenb_src tenb 50
Rrst rst_src rst 50
Rthsel thsel_src thsel 50
Rstrobe strobe_src strobe 50
Rchop chop_src chop 50
Rtap0 tap0_src tap0 50
Rtap1 tap1_src tap1 50
Rtap2 tap2_src tap2 50
Rtap3 tap3_src tap3 50
Rtap4 tap4_src tap4 50
Rtap5 tap5_src tap5 50
Rtap6 tap6_src tap6 50
Rtap7 tap7_src tap7 50
Vctrl vctrl_src 0 0.9
Rctrl vctrl_src vctrl 1k

* core and test path, wired as in the top cell
Xcore inp inn outp outn vbridge iref ten tenb istr vg0 itest vdd 0 vga_core
Xtest outp outn vctrl vbridge istr vg0 itest tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ thsel rst strobe chop ten tenb cmp vdd 0 test_path
Cwire_vbridge vbridge 0 30f
Cwire_istr istr 0 20f
Cwire_vg0 vg0 0 20f
Cwire_itest itest 0 20f
Xbuf_cmp cmp_buf cmp vdd 0 sg13g2_buf_1

* loads
Clp outp 0 100f
Cln outn 0 100f
