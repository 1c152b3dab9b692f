* test_string: rppd tap string from istr down to the replica gate
.subckt test_string istr vg0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 thl_p base vdd vss
+ params: unit_len=4.4u

* All 28 segments are one unit of 1.2 kOhm, which gives 2.4 mV at 2.0 uA.
* For another string current set unit_len to (2.4 mV / istr - 64 Ohm) / 258 Ohm
* per um, the fit of the typical rppd at w=1u.

* DAC taps, vg0 is dac0 and also the upper threshold's low side
XR1 dac1 vg0 vss rppd w=1u l={unit_len}  ; one 2.4 mV step
XR2 dac2 dac1 vss rppd w=1u l={unit_len}
XR3 dac3 dac2 vss rppd w=1u l={unit_len}
XR4 dac4 dac3 vss rppd w=1u l={unit_len}
XR5 dac5 dac4 vss rppd w=1u l={unit_len}
XR6 dac6 dac5 vss rppd w=1u l={unit_len}
XR7 dac7 dac6 vss rppd w=1u l={unit_len}

* dac7 to base, 7 units
* dac7 doubles as the lower threshold's low side (base - 16.8 mV). The
* thresholds are 0.84 times the window's 20.0 and 40.0 mV, the gain of the
* signal detector's input path.
XR8 n8 dac7 vss rppd w=1u l={unit_len}
XR9 n9 n8 vss rppd w=1u l={unit_len}
XR10 n10 n9 vss rppd w=1u l={unit_len}
XR11 n11 n10 vss rppd w=1u l={unit_len}
XR12 n12 n11 vss rppd w=1u l={unit_len}
XR13 n13 n12 vss rppd w=1u l={unit_len}
XR14 base n13 vss rppd w=1u l={unit_len}

* base to thl_p, 7 units
XR15 n15 base vss rppd w=1u l={unit_len}
XR16 n16 n15 vss rppd w=1u l={unit_len}
XR17 n17 n16 vss rppd w=1u l={unit_len}
XR18 n18 n17 vss rppd w=1u l={unit_len}
XR19 n19 n18 vss rppd w=1u l={unit_len}
XR20 n20 n19 vss rppd w=1u l={unit_len}
XR21 thl_p n20 vss rppd w=1u l={unit_len}

* thl_p to the top, 7 units
* The top (istr) is the upper threshold's high side (base + 33.6 mV).
XR22 n22 thl_p vss rppd w=1u l={unit_len}
XR23 n23 n22 vss rppd w=1u l={unit_len}
XR24 n24 n23 vss rppd w=1u l={unit_len}
XR25 n25 n24 vss rppd w=1u l={unit_len}
XR26 n26 n25 vss rppd w=1u l={unit_len}
XR27 n27 n26 vss rppd w=1u l={unit_len}
XR28 istr n27 vss rppd w=1u l={unit_len}

* wire loads
Cw1 base vss 4f  ; wire load estimate
Cw2 thl_p vss 3f  ; wire load estimate
Cw3 dac7 vss 3f  ; wire load estimate
Cw4 istr vss 3f  ; wire load estimate
.ends test_string
