* test_comparator: two offset-stored gain stages and a strobed latch
.subckt test_comparator hold_sig hold_ref nbias rst strobe ten cmp vdd vss

* first stage
XM1 o1n hold_sig s1 vss sg13_lv_nmos w=8u l=0.5u ng=4  ; weak inversion, gm/I 27 per V, offset is stored
XM2 o1p hold_ref s1 vss sg13_lv_nmos w=8u l=0.5u ng=4
XM3 s1 nbias vss vss sg13_lv_nmos w=4u l=2u ng=4  ; 4 uA, 4 bias units
XR1 vdd o1n vss rppd w=0.5u l=389u  ; 200 kOhm rppd, so the 0.4 V drop holds at every corner
XR2 vdd o1p vss rppd w=0.5u l=389u
XC5 o1p o1n cap_cmim w=31u l=31u  ; 1.44 pF, 0.6 us pole on the 2 MHz detector ripple, settles 6 times over in rst

* first storage caps
* During rst the second stage inputs sit at vcm, so these caps hold the
* detectors' difference and the first stage offset, both times the gain. The
* second caps do the same for the second stage, which leaves only the latch
* offset divided by about 45.
XC1 o1p x2p cap_cmim w=26u l=26u  ; 1 pF, large against the second stage gates
XC2 o1n x2n cap_cmim w=26u l=26u

* second stage
XM4 o2n x2p s2 vss sg13_lv_nmos w=8u l=0.5u ng=4
XM5 o2p x2n s2 vss sg13_lv_nmos w=8u l=0.5u ng=4
XM6 s2 nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XR3 vdd o2n vss rppd w=0.5u l=389u
XR4 vdd o2p vss rppd w=0.5u l=389u
XC6 o2p o2n cap_cmim w=31u l=31u  ; second 0.6 us pole

* second storage caps
XC3 o2p x3p cap_cmim w=26u l=26u  ; 1 pF, large against the latch gates
XC4 o2n x3n cap_cmim w=26u l=26u

* reset level, a copy of the stage output common mode
XR5 vdd vcm vss rppd w=0.5u l=389u
XM7 vcm nbias vss vss sg13_lv_nmos w=2u l=2u ng=2  ; 2 uA, one side of a stage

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
XL1 tail strobe vss vss sg13_lv_nmos w=2u l=0.13u  ; decides in about 1 ns
XL2 da x3p tail vss sg13_lv_nmos w=8u l=1u ng=2  ; 8 um2, latch offset over the stage gains
XL3 db x3n tail vss sg13_lv_nmos w=8u l=1u ng=2
XL4 qa qb da vss sg13_lv_nmos w=2u l=0.26u  ; 0.5 um2 to cut the latch offset
XL5 qb qa db vss sg13_lv_nmos w=2u l=0.26u
XL6 qa qb vdd vdd sg13_lv_pmos w=2u l=0.26u
XL7 qb qa vdd vdd sg13_lv_pmos w=2u l=0.26u
XL8 qa strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; precharge, minimum
XL9 qb strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XL10 da strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XL11 db strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u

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
Cw3 x3p vss 3f  ; wire load estimate
Cw4 x3n vss 3f  ; wire load estimate
Cw5 vcm vss 5f  ; wire load estimate
Cw6 cmp vss 5f  ; wire load estimate
.ends test_comparator
