* test_threshold: window threshold string and detector bias level
.subckt test_threshold itest det_bias base thl_p thl_n thu_p thu_n ten tenb vdd vss
+ params: unit_len=31.2u upper_len=34.7u

* string current from the test bias
XMP1 nmir itest vdd vdd sg13_lv_pmos w=1u l=2u  ; four 1 uA units of the test bias diode
XMP2 nmir itest vdd vdd sg13_lv_pmos w=1u l=2u
XMP3 nmir itest vdd vdd sg13_lv_pmos w=1u l=2u
XMP4 nmir itest vdd vdd sg13_lv_pmos w=1u l=2u
XMN1 nmir nmir vss vss sg13_lv_nmos w=5u l=10u  ; 4 uA, 50 um2 for a 0.3% mirror error
XMN2 thu_n nmir vss vss sg13_lv_nmos w=5u l=10u  ; matches XMN1, long L against the drain difference
XMN3 nmir tenb vss vss sg13_lv_nmos w=0.5u l=0.13u  ; holds the sink off while ten is low

* string hung from vdd
* The drop from vdd to base copies C6's load drop (rppd times an iref
* mirror), so the reference followers sit at outp's common mode and share
* the signal followers' body effect. det_bias sits 120 mV under vdd, which
* keeps the comparator's input pair out of triode at ff_hot and turns the
* PMOS clamps off by 120 mV, and leaves its tail 0.29 V at ss_cold.
XRA det_bias vdd vss rppd w=1u l=113u  ; 29 kOhm, detector bias 120 mV under vdd
XRB thu_p det_bias vss rppd w=1u l=183u  ; 48 kOhm, base 0.36 V under vdd
XRU1 thl_p thu_p vss rppd w=2u l={upper_len}  ; upper step, a little longer for the detector law
XRL1 base thl_p vss rppd w=2u l={unit_len}  ; lower threshold unit
XRL2 thl_n base vss rppd w=2u l={unit_len}
XRU2 thu_n thl_n vss rppd w=2u l={upper_len}

* wire loads
Cw1 det_bias vss 10f  ; wire load estimate
Cw2 base vss 5f  ; wire load estimate
Cw3 thl_p vss 3f  ; wire load estimate
Cw4 thl_n vss 3f  ; wire load estimate
Cw5 thu_p vss 3f  ; wire load estimate
Cw6 thu_n vss 3f  ; wire load estimate
Cw7 nmir vss 5f  ; wire load estimate
.ends test_threshold
