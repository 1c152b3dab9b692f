* test_mux: vctrl or one DAC tap onto the bridge gates
.subckt test_mux vctrl vbridge dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 ten tenb vdd vss

* vctrl gate, on while ten is low
* It is a T-switch. In test mode its middle nodes are pulled to the rails, so
* both inner devices see a reverse gate bias and nothing leaks onto the DAC tap.
* In normal use the on devices' gate tunnelling and the off holder are what
* the vctrl pin sees (0.75 nA at ff_hot and vctrl = 0 with 1 um switches), so
* the switches are narrow. A longer holder leaks more in this kit's model.
XMN8 vctrl tenb mid_n vss sg13_lv_nmos w=0.3u l=0.13u  ; narrow, its gate current reaches the pin at low vctrl
XMN9 mid_n tenb vbridge vss sg13_lv_nmos w=0.3u l=0.13u  ; matches XMN8
XMP8 vctrl ten mid_p vdd sg13_lv_pmos w=0.5u l=0.13u  ; short l, the load is only the bridge gates
XMP9 mid_p ten vbridge vdd sg13_lv_pmos w=0.5u l=0.13u  ; matches XMP8
XMP10 mid_n tenb vdd vdd sg13_lv_pmos w=0.5u l=2u  ; holders, small for low leakage in normal use
XMN10 mid_p ten hold_n vss sg13_lv_nmos w=0.15u l=0.13u  ; stacked pair, the holder leaked 0.5 nA alone at ff_hot
XMN11 hold_n ten vss vss sg13_lv_nmos w=0.15u l=0.13u  ; lower device of the stack

* tap gates
* PMOS only, because every tap sits near V_G0 (about 0.95 V), where a PMOS
* conducts well. An off PMOS leaks only with vbridge near vdd, an off NMOS would
* leak with vctrl near 0.
XMP0 dac0 op0 vbridge vdd sg13_lv_pmos w=0.5u l=2u  ; 66 pA off at ff_hot
XMP1 dac1 op1 vbridge vdd sg13_lv_pmos w=0.5u l=2u
XMP2 dac2 op2 vbridge vdd sg13_lv_pmos w=0.5u l=2u
XMP3 dac3 op3 vbridge vdd sg13_lv_pmos w=0.5u l=2u
XMP4 dac4 op4 vbridge vdd sg13_lv_pmos w=0.5u l=2u
XMP5 dac5 op5 vbridge vdd sg13_lv_pmos w=0.5u l=2u
XMP6 dac6 op6 vbridge vdd sg13_lv_pmos w=0.5u l=2u
XMP7 dac7 op7 vbridge vdd sg13_lv_pmos w=0.5u l=2u

* select decode, op = nand(tap, ten)
XMA0 op0 tap0 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; minimum logic
XMB0 op0 ten vdd vdd sg13_lv_pmos w=1u l=0.13u
XMC0 op0 tap0 nd0 vss sg13_lv_nmos w=1u l=0.13u
XMD0 nd0 ten vss vss sg13_lv_nmos w=1u l=0.13u
XMA1 op1 tap1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMB1 op1 ten vdd vdd sg13_lv_pmos w=1u l=0.13u
XMC1 op1 tap1 nd1 vss sg13_lv_nmos w=1u l=0.13u
XMD1 nd1 ten vss vss sg13_lv_nmos w=1u l=0.13u
XMA2 op2 tap2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMB2 op2 ten vdd vdd sg13_lv_pmos w=1u l=0.13u
XMC2 op2 tap2 nd2 vss sg13_lv_nmos w=1u l=0.13u
XMD2 nd2 ten vss vss sg13_lv_nmos w=1u l=0.13u
XMA3 op3 tap3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMB3 op3 ten vdd vdd sg13_lv_pmos w=1u l=0.13u
XMC3 op3 tap3 nd3 vss sg13_lv_nmos w=1u l=0.13u
XMD3 nd3 ten vss vss sg13_lv_nmos w=1u l=0.13u
XMA4 op4 tap4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMB4 op4 ten vdd vdd sg13_lv_pmos w=1u l=0.13u
XMC4 op4 tap4 nd4 vss sg13_lv_nmos w=1u l=0.13u
XMD4 nd4 ten vss vss sg13_lv_nmos w=1u l=0.13u
XMA5 op5 tap5 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMB5 op5 ten vdd vdd sg13_lv_pmos w=1u l=0.13u
XMC5 op5 tap5 nd5 vss sg13_lv_nmos w=1u l=0.13u
XMD5 nd5 ten vss vss sg13_lv_nmos w=1u l=0.13u
XMA6 op6 tap6 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMB6 op6 ten vdd vdd sg13_lv_pmos w=1u l=0.13u
XMC6 op6 tap6 nd6 vss sg13_lv_nmos w=1u l=0.13u
XMD6 nd6 ten vss vss sg13_lv_nmos w=1u l=0.13u
XMA7 op7 tap7 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMB7 op7 ten vdd vdd sg13_lv_pmos w=1u l=0.13u
XMC7 op7 tap7 nd7 vss sg13_lv_nmos w=1u l=0.13u
XMD7 nd7 ten vss vss sg13_lv_nmos w=1u l=0.13u

* wire loads
Cw1 vbridge vss 10f  ; wire load estimate
Cw2 ten vss 5f  ; wire load estimate
.ends test_mux
