* test_threshold: window threshold string and detector bias level
.subckt test_threshold ithreshold det_bias base thl_p thl_n thu_p thu_n ten tenb vdd vss
+ params: unit_len=34u upper_len=32.7u

* string sink
* The reference's output current enters a cascoded mirror. Without the
* cascodes the sink's drain sits 0.25 to 0.55 V above the diode's, which
* moved the string current by 3 to 9% over the corners. The cascode diode
* also lifts ithreshold to about the reference's branch voltage, so its
* output source sees the same drain voltage as the branch sources.
XMN1 nsink nsink vss vss sg13_lv_nmos w=10u l=20u  ; 200 um2, 0.3% mirror error at one sigma
XMN2 nsrc nsink vss vss sg13_lv_nmos w=10u l=20u  ; matches XMN1
XMN4 ithreshold ithreshold nsink vss sg13_lv_nmos w=20u l=1u  ; near weak inversion, ithreshold about 0.35 V over nsink
XMN5 thu_n ithreshold nsrc vss sg13_lv_nmos w=20u l=1u  ; matches XMN4, so XMN2 sees XMN1's drain voltage
XMN3 ithreshold tenb vss vss sg13_lv_nmos w=0.5u l=0.13u  ; holds the sink off while ten is low

* string hung from vdd
* The drop from vdd to base copies C6's load drop (rppd times an iref
* mirror), so the reference followers sit at outp's common mode and share
* the signal followers' body effect. det_bias sits 120 mV under vdd, which
* keeps the comparator's input pair out of triode at ff_hot and turns the
* PMOS clamps off by 120 mV, and leaves its tail 0.29 V at ss_cold.
XRA det_bias vdd vss rppd w=1u l=113u  ; 29 kOhm, detector bias 120 mV under vdd
XRB thu_p det_bias vss rppd w=1u l=183u  ; 48 kOhm, base 0.36 V under vdd
XRU1 thl_p thu_p vss rppd w=2u l={upper_len}  ; upper step, 32.7 um centres the upper flips over the corners
XRL1 base thl_p vss rppd w=2u l={unit_len}  ; lower threshold unit, 34/31.2 of the reference's unit, which centres the flips over the corners
XRL2 thl_n base vss rppd w=2u l={unit_len}
XRU2 thu_n thl_n vss rppd w=2u l={upper_len}

* wire loads
Cw1 det_bias vss 10f  ; wire load estimate
Cw2 base vss 5f  ; wire load estimate
Cw3 thl_p vss 3f  ; wire load estimate
Cw4 thl_n vss 3f  ; wire load estimate
Cw5 thu_p vss 3f  ; wire load estimate
Cw6 thu_n vss 3f  ; wire load estimate
Cw7 ithreshold vss 5f  ; wire load estimate
Cw8 nsink vss 3f  ; wire load estimate
Cw9 nsrc vss 3f  ; wire load estimate
.ends test_threshold
