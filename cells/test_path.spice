* test_path: string DAC, mux, detectors and comparator
.subckt test_path outp outn vctrl vbridge istr vg0 itest tap7 tap6 tap5 tap4 tap3 tap2
+ tap1 tap0 thsel rst strobe chop ten tenb cmp vdd vss

Xstring vg0 dac1 dac2 dac3 dac4 dac5 dac6 istr vss test_string unit_len=4.35u  ; 17.5 dB over seven steps at tt with the 6.7 uA string current

Xmux vctrl vbridge vg0 dac1 dac2 dac3 dac4 dac5 dac6 istr
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 ten tenb vdd vss test_mux

* The reference's amplifier output and source gates meet here (refgate).
Xreference ithreshold refgate refgate itest tenb vdd vss test_reference

Xthreshold ithreshold det_bias base thl_p thl_n thu_p thu_n ten tenb vdd vss test_threshold

Xpeak outp outn det_bias base thl_p thl_n thu_p thu_n itest rst thsel ten tenb
+ chop hold_sig hold_ref nbias vdd vss test_peak

Xcomparator hold_sig hold_ref nbias rst strobe ten cmp vdd vss test_comparator

* wire loads
Cw1 det_bias vss 15f  ; wire load estimate
Cw2 hold_sig vss 8f  ; wire load estimate
Cw3 hold_ref vss 8f  ; wire load estimate
Cw4 nbias vss 10f  ; wire load estimate
Cw5 vbridge vss 20f  ; wire load estimate
Cw6 rst vss 10f  ; wire load estimate
Cw7 strobe vss 8f  ; wire load estimate
Cw8 ithreshold vss 10f  ; wire load estimate
Cw9 refgate vss 5f  ; wire load estimate
Cw10 chop vss 8f  ; wire load estimate
.ends test_path
