* test_comparator: two offset-stored gain stages and a strobed latch
.subckt test_comparator hold_sig hold_ref nbias rst strobe ten cmp vdd vss

* first stage
XM1 o1n hold_sig s1 vss sg13_lv_nmos w=8u l=1u ng=4  ; weak inversion, W/L 8 keeps Vgs up for the pair's vds, offset is stored
XM2 o1p hold_ref s1 vss sg13_lv_nmos w=8u l=1u ng=4
XM3 s1 nbias vss vss sg13_lv_nmos w=6.2u l=4u ng=4  ; 4 uA, 25 um2 against the sink XM7, whose ratio sets the diode share
XC5 o1p o1n cap_cmim w=48u l=48u  ; 3.4 pF, 0.6 us pole on the 2 MHz detector ripple

* first stage load
* Each side is a diode beside a source biased from vcm, all in the 16 um
* fingers of XP9. The diode takes 2 of the side's 14 fingers of current, so
* the gain is near 4.5, and the outputs sit a weak-inversion Vsg under vdd.
* That Vsg follows process and temperature as the pair's source does, which
* keeps the pair's vds at least 100 mV over vdsat at every corner.
XP1 o1n o1n vdd vdd sg13_lv_pmos w=32u l=0.5u ng=2  ; 2 fingers, deep weak inversion for a low Vsg
XP2 o1p o1p vdd vdd sg13_lv_pmos w=32u l=0.5u ng=2
XP3 o1n vcm vdd vdd sg13_lv_pmos w=192u l=0.5u ng=12  ; 12 fingers, 1.9 uA
XP4 o1p vcm vdd vdd sg13_lv_pmos w=192u l=0.5u ng=12

* first storage caps
* During rst the second stage inputs sit at vcm, so these caps hold the
* detectors' difference and the first stage offset, both times the gain. The
* second caps do the same for the second stage, which leaves only the latch
* offset divided by about 30.
XC1 o1p x2p cap_cmim w=26u l=26u  ; 1 pF, 0.85 of the signal reaches the second stage gates
XC2 o1n x2n cap_cmim w=26u l=26u

* second stage
XM4 o2n x2p s2 vss sg13_lv_nmos w=16u l=2u ng=4  ; long L for gm/gds near 25 at a vds of one Vgs
XM5 o2p x2n s2 vss sg13_lv_nmos w=16u l=2u ng=4
XM6 s2 nbias vss vss sg13_lv_nmos w=4u l=2u ng=4  ; 4 uA, 4 bias units
XC6 o2p o2n cap_cmim w=35u l=35u  ; 1.8 pF, second 0.6 us pole

* second stage load
* Each side has a diode of 17 fingers and a cross-coupled device of 15, 224
* um as in XP9. The net conductance is that of two fingers, a difference of
* matched PMOS rather than of two mirrors, so the gain (near 8) holds under
* mismatch. In weak inversion the loop gain stays at (15/17)^2 at any input,
* so the load never latches.
XP5 o2n o2n vdd vdd sg13_lv_pmos w=119u l=0.5u ng=17  ; 7 um fingers
XP6 o2p o2p vdd vdd sg13_lv_pmos w=119u l=0.5u ng=17
XP7 o2n o2p vdd vdd sg13_lv_pmos w=105u l=0.5u ng=15
XP8 o2p o2n vdd vdd sg13_lv_pmos w=105u l=0.5u ng=15

* second storage caps
XC3 o2p x3p cap_cmim w=26u l=26u  ; 1 pF, large against the latch gates
XC4 o2n x3n cap_cmim w=26u l=26u

* reset level and load bias
* A diode at one side's current gives vcm, a copy of both stages' output
* common mode, and biases the first stage's sources. A copy of XM1 puts the
* sink's drain near the first tail's level, so the two share the current as
* the mirror ratio says.
XP9 vcm vcm vdd vdd sg13_lv_pmos w=224u l=0.5u ng=14  ; 14 fingers at 2 uA
XM8 vcm vcm sr vss sg13_lv_nmos w=8u l=1u ng=4  ; copy of XM1
XM7 sr nbias vss vss sg13_lv_nmos w=3.1u l=4u ng=2  ; 2 uA, two fingers of XM3

* storage resets, on during rst
XMR1 x2p rst vcm vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum, for the least injected charge
XMR2 x2p rstb vcm vdd sg13_lv_pmos w=0.5u l=0.13u
XMR3 x2n rst vcm vss sg13_lv_nmos w=0.5u l=0.13u
XMR4 x2n rstb vcm vdd sg13_lv_pmos w=0.5u l=0.13u
XMR5 x3p rst vcm vss sg13_lv_nmos w=0.5u l=0.13u
XMR6 x3p rstb vcm vdd sg13_lv_pmos w=0.5u l=0.13u
XMR7 x3n rst vcm vss sg13_lv_nmos w=0.5u l=0.13u
XMR8 x3n rstb vcm vdd sg13_lv_pmos w=0.5u l=0.13u
XMR9 rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u
XMR10 rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u

* strobed latch
* The tail is weak on purpose. A strong one pulls da and db down within a
* nanosecond, before the input pair has integrated, and the cross-coupled
* pairs' mismatch then reaches the input nearly twice over (10 mV rms).
XL1 tail strobe vss vss sg13_lv_nmos w=0.5u l=2u  ; decides within 35 ns at ss_cold, input at zero
XL2 da x3p tail vss sg13_lv_nmos w=16u l=1u ng=4  ; 16 um2, latch offset over the stage gains
XL3 db x3n tail vss sg13_lv_nmos w=16u l=1u ng=4
XL4 qa qb da vss sg13_lv_nmos w=16u l=2u ng=4  ; 32 um2, its mismatch reaches the input nearly twice over
XL5 qb qa db vss sg13_lv_nmos w=16u l=2u ng=4
XL6 qa qb vdd vdd sg13_lv_pmos w=8u l=2u ng=2  ; 16 um2
XL7 qb qa vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XL8 qa strobe vdd vdd sg13_lv_pmos w=1u l=0.5u  ; precharge, slow is fine in the 250 ns between strobes
XL9 qb strobe vdd vdd sg13_lv_pmos w=1u l=0.5u
XL10 da strobe vdd vdd sg13_lv_pmos w=1u l=0.5u
XL11 db strobe vdd vdd sg13_lv_pmos w=1u l=0.5u

* latch output buffers
* Two equal inverters load qa and qb, so the hold latch's state can't unbalance
* the next decision.
XB1 ia qa vss vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum logic from here on
XB2 ia qa vdd vdd sg13_lv_pmos w=1u l=0.13u
XB3 ib qb vss vss sg13_lv_nmos w=0.5u l=0.13u
XB4 ib qb vdd vdd sg13_lv_pmos w=1u l=0.13u
XB5 sa ia vss vss sg13_lv_nmos w=0.5u l=0.13u
XB6 sa ia vdd vdd sg13_lv_pmos w=1u l=0.13u
XB7 sb ib vss vss sg13_lv_nmos w=0.5u l=0.13u
XB8 sb ib vdd vdd sg13_lv_pmos w=1u l=0.13u

* hold latch, q = 1 when x3p won
* ten low forces qbar high, so the latch never starts metastable.
XS1 q sa vdd vdd sg13_lv_pmos w=1u l=0.13u
XS2 q qbar vdd vdd sg13_lv_pmos w=1u l=0.13u
XS3 q sa ns1 vss sg13_lv_nmos w=1u l=0.13u
XS4 ns1 qbar vss vss sg13_lv_nmos w=1u l=0.13u
XS5 qbar sb vdd vdd sg13_lv_pmos w=1u l=0.13u
XS6 qbar q vdd vdd sg13_lv_pmos w=1u l=0.13u
XS7 qbar sb ns2 vss sg13_lv_nmos w=1u l=0.13u
XS8 ns2 q ns3 vss sg13_lv_nmos w=1u l=0.13u
XS9 qbar ten vdd vdd sg13_lv_pmos w=1u l=0.13u
XS10 ns3 ten vss vss sg13_lv_nmos w=1u l=0.13u

* output drivers, a dummy on q keeps the latch balanced
XO1 cmp qbar vss vss sg13_lv_nmos w=1u l=0.13u
XO2 cmp qbar vdd vdd sg13_lv_pmos w=2u l=0.13u
XO3 qdummy q vss vss sg13_lv_nmos w=1u l=0.13u
XO4 qdummy q vdd vdd sg13_lv_pmos w=2u l=0.13u

* wire loads
Cw1 o1p vss 3f  ; wire load estimate
Cw2 o1n vss 3f  ; wire load estimate
Cw7 o2p vss 3f  ; wire load estimate
Cw8 o2n vss 3f  ; wire load estimate
Cw3 x3p vss 3f  ; wire load estimate
Cw4 x3n vss 3f  ; wire load estimate
Cw5 vcm vss 5f  ; wire load estimate
Cw6 cmp vss 5f  ; wire load estimate
.ends test_comparator
