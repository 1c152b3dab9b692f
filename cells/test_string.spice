* test_string: rppd DAC taps from the replica gate up to the string current source
.subckt test_string vg0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 vss
+ params: unit_len=4.35u

* The seven units are the whole string, so the current source at the top keeps
* its headroom. The threshold taps have a string of their own in the test path.
XR1 dac1 vg0 vss rppd w=2u l={unit_len}  ; one step, w=2u for unit match
XR2 dac2 dac1 vss rppd w=2u l={unit_len}
XR3 dac3 dac2 vss rppd w=2u l={unit_len}
XR4 dac4 dac3 vss rppd w=2u l={unit_len}
XR5 dac5 dac4 vss rppd w=2u l={unit_len}
XR6 dac6 dac5 vss rppd w=2u l={unit_len}
XR7 dac7 dac6 vss rppd w=2u l={unit_len}

* The top tap, dac7, is fed by istr.
Cw1 dac7 vss 3f  ; wire load estimate
.ends test_string
