* test_peak: signal and reference follower detectors with their bias
.subckt test_peak outp outn det_bias base thl_p thl_n thu_p thu_n itest rst thsel ten tenb
+ chop hold_sig hold_ref nbias vdd vss

* bias from itest
XMP0 itest itest vdd vdd sg13_lv_pmos w=10u l=2u ng=10  ; 10 units of 1 uA, long l for mirror match
XMP1 nbias itest vdd vdd sg13_lv_pmos w=2u l=2u ng=2  ; 2 uA
XMP2 ndet itest vdd vdd sg13_lv_pmos w=1u l=2u  ; 1 uA
XMN0 nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=2  ; 1 uA per w=1u l=2u unit, shared with the comparator
XMN1 ndet ndet vss vss sg13_lv_nmos w=9u l=4u ng=9  ; 9:1 to the detector sinks

* power down
XMP3 itest ten vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; clamps only, minimum size
XMN2 nbias tenb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMN3 ndet tenb vss vss sg13_lv_nmos w=0.5u l=0.13u

* signal followers
* They load outp and outn with 4.4 fF each, so the coupling caps can be large.
XMB1 vdd outp bufp vss sg13_lv_nmos w=4u l=0.5u ng=2  ; moderate inversion at 6 uA, gain 0.86
XMB2 vdd outn bufn vss sg13_lv_nmos w=4u l=0.5u ng=2
XMB3 bufp nbias vss vss sg13_lv_nmos w=6u l=2u ng=6  ; 6 uA: 1/gm against the coupling network's 330 kOhm sets the tone's loss, 2% at tt (4.4% at 2 uA, 2.5 to 6.9% over the corners)
XMB4 bufn nbias vss vss sg13_lv_nmos w=6u l=2u ng=6

* reference followers
* Copies of the signal side, up to the detector gates, so the followers'
* gain and the coupling divider cancel. The coupling caps store the
* followers' offset during rst, and the threshold steps pass through them.
XMB5 vdd folp bufrp vss sg13_lv_nmos w=4u l=0.5u ng=2  ; matches XMB1
XMB6 vdd foln bufrn vss sg13_lv_nmos w=4u l=0.5u ng=2
XMB7 bufrp nbias vss vss sg13_lv_nmos w=6u l=2u ng=6  ; matches XMB3
XMB8 bufrn nbias vss vss sg13_lv_nmos w=6u l=2u ng=6

* signal coupling
* The clamp stores the tone's value at the fall of rst on the caps. With
* R*C at 1.1 us (1.5 us at wcs) it is gone by the lower strobe, 16 us later.
XCC1 bufp sigp cap_cmim w=47u l=47u  ; 3.3 pF against the detector gates
XCC2 bufn sign cap_cmim w=47u l=47u
XRB1 sigp det_bias vss rhigh w=0.5u l=101u  ; 330 kOhm, 1.1 us
XRB2 sign det_bias vss rhigh w=0.5u l=101u

* reference coupling
* refp and refn float after rst. Dummy resistors give them the signal side's
* parasitic capacitance.
XCC3 bufrp refp cap_cmim w=47u l=47u  ; matches XCC1
XCC4 bufrn refn cap_cmim w=47u l=47u
XRB3 refp refp vss rhigh w=0.5u l=101u  ; dummy of XRB1
XRB4 refn refn vss rhigh w=0.5u l=101u

* clamps, on during rst
* At the fall of rst each clamp leaves charge on its node. The signal side
* loses it through XRB1 and XRB2, but refp and refn float and keep it, so it
* adds to the threshold. With 2 um PMOS clamps it lifted refp and refn by
* 0.36 mV at ss_cold to 0.63 mV at ff_hot and the flips moved by 0.4 to
* 0.7 dB over the corners. At det_bias the NMOS clamps do not conduct, but
* their overlap charge now cancels most of the 0.5 um PMOS's channel charge:
* under 0.06 mV is left at any corner.
XMS1 sigp rst det_bias vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum
XMS2 sigp rstb det_bias vdd sg13_lv_pmos w=0.5u l=0.13u  ; about 5 kOhm, settles refp in 20 ns; leaves 11% of the tone on sigp during rst
XMS3 sign rst det_bias vss sg13_lv_nmos w=0.5u l=0.13u
XMS4 sign rstb det_bias vdd sg13_lv_pmos w=0.5u l=0.13u
XMS5 refp rst det_bias vss sg13_lv_nmos w=0.5u l=0.13u  ; matches XMS1
XMS6 refp rstb det_bias vdd sg13_lv_pmos w=0.5u l=0.13u
XMS7 refn rst det_bias vss sg13_lv_nmos w=0.5u l=0.13u
XMS8 refn rstb det_bias vdd sg13_lv_pmos w=0.5u l=0.13u

* signal detector
* The hold node has no reset switch. Its own sink brings it to the zero-input
* level within rst (0.24 us time constant), which leaves no switch to leak.
XMD1 vdd sigp hold_sig vss sg13_lv_nmos w=8u l=4u  ; weak inversion at 71 nA, 32 um2 for a quarter of the 2 um2 offset
XMD2 vdd sign hold_sig vss sg13_lv_nmos w=8u l=4u
XMD3 hold_sig ndet vss vss sg13_lv_nmos w=1u l=4u  ; 142 nA, the 9:1 ratio plus drain bias
XCH1 hold_sig vss cap_cmim w=36.5u l=36.5u  ; 2.0 pF, 0.5 us with 142 nA, halves the 2 MHz ripple

* reference follower inputs
XMG1 folp rst base vss sg13_lv_nmos w=0.5u l=0.13u
XMG2 folp rstb base vdd sg13_lv_pmos w=1u l=0.13u  ; taps are low impedance, minimum is enough
XMG7 foln rst base vss sg13_lv_nmos w=0.5u l=0.13u
XMG8 foln rstb base vdd sg13_lv_pmos w=1u l=0.13u

* threshold select
XMG3 selp lower thl_p vss sg13_lv_nmos w=0.5u l=0.13u
XMG4 selp lowerb thl_p vdd sg13_lv_pmos w=1u l=0.13u
XMG5 selp upper thu_p vss sg13_lv_nmos w=0.5u l=0.13u
XMG6 selp upperb thu_p vdd sg13_lv_pmos w=1u l=0.13u
XMG9 seln lower thl_n vss sg13_lv_nmos w=0.5u l=0.13u
XMG10 seln lowerb thl_n vdd sg13_lv_pmos w=1u l=0.13u
XMG11 seln upper thu_n vss sg13_lv_nmos w=0.5u l=0.13u
XMG12 seln upperb thu_n vdd sg13_lv_pmos w=1u l=0.13u

* chopper
* The threshold pair gives the reference detector a DC difference, so one of
* XMD4 and XMD5 carries hold_ref and their offset would add to the threshold.
* chop swaps the selected taps between the follower inputs, so the two take
* turns, as they do with the tone on the signal side. Each follower keeps its
* own coupling cap, so the offsets stored in rst still hold. The sequencer
* swaps at every clock, so the 250 ns half period is half of hold_ref's 0.5 us
* and the comparator's two 0.6 us poles take most of the ripple. It does so
* only in the 4 us before each strobe, since hold_ref and the comparator
* forget earlier swaps. At a swap the rising follower is fast and the falling
* one slews at 2 uA, under 45 ns for the 26 mV step even into the whole 3.3 pF
* (about 5 ns at tt, since refp and refn float). The overlap lifts hold_ref a
* little at every swap, the same whichever device has the lower threshold.
XMC1 folp chopb selp vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum, the taps settle the follower gate in ns
XMC2 folp chop selp vdd sg13_lv_pmos w=1u l=0.13u
XMC3 folp chop seln vss sg13_lv_nmos w=0.5u l=0.13u
XMC4 folp chopb seln vdd sg13_lv_pmos w=1u l=0.13u
XMC5 foln chopb seln vss sg13_lv_nmos w=0.5u l=0.13u
XMC6 foln chop seln vdd sg13_lv_pmos w=1u l=0.13u
XMC7 foln chop selp vss sg13_lv_nmos w=0.5u l=0.13u
XMC8 foln chopb selp vdd sg13_lv_pmos w=1u l=0.13u
XMC9 chopb chop vss vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum logic
XMC10 chopb chop vdd vdd sg13_lv_pmos w=1u l=0.13u

* reference detector
XMD4 vdd refp hold_ref vss sg13_lv_nmos w=8u l=4u  ; matches XMD1
XMD5 vdd refn hold_ref vss sg13_lv_nmos w=8u l=4u
XMD6 hold_ref ndet vss vss sg13_lv_nmos w=1u l=4u
XCH2 hold_ref vss cap_cmim w=36.5u l=36.5u

* switch decode, lower = nor(rst, thsel), upper = nor(rst, not thsel)
XML1 rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum logic
XML2 rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u
XML3 thselb thsel vss vss sg13_lv_nmos w=0.5u l=0.13u
XML4 thselb thsel vdd vdd sg13_lv_pmos w=1u l=0.13u
XML5 lower rst vss vss sg13_lv_nmos w=0.5u l=0.13u
XML6 lower thsel vss vss sg13_lv_nmos w=0.5u l=0.13u
XML7 lower rst nl vdd sg13_lv_pmos w=2u l=0.13u
XML8 nl thsel vdd vdd sg13_lv_pmos w=2u l=0.13u
XML9 upper rst vss vss sg13_lv_nmos w=0.5u l=0.13u
XML10 upper thselb vss vss sg13_lv_nmos w=0.5u l=0.13u
XML11 upper rst nu vdd sg13_lv_pmos w=2u l=0.13u
XML12 nu thselb vdd vdd sg13_lv_pmos w=2u l=0.13u
XML13 lowerb lower vss vss sg13_lv_nmos w=0.5u l=0.13u
XML14 lowerb lower vdd vdd sg13_lv_pmos w=1u l=0.13u
XML15 upperb upper vss vss sg13_lv_nmos w=0.5u l=0.13u
XML16 upperb upper vdd vdd sg13_lv_pmos w=1u l=0.13u

* wire loads
Cw1 sigp vss 4f  ; wire load estimate
Cw2 sign vss 4f  ; wire load estimate
Cw3 bufp vss 4f  ; wire load estimate
Cw4 bufn vss 4f  ; wire load estimate
Cw5 hold_sig vss 5f  ; wire load estimate
Cw6 hold_ref vss 5f  ; wire load estimate
Cw7 refp vss 4f  ; wire load estimate
Cw8 refn vss 4f  ; wire load estimate
Cw10 bufrp vss 4f  ; wire load estimate
Cw11 bufrn vss 4f  ; wire load estimate
Cw12 folp vss 3f  ; wire load estimate
Cw13 foln vss 3f  ; wire load estimate
Cw14 selp vss 3f  ; wire load estimate
Cw15 seln vss 3f  ; wire load estimate
Cw9 nbias vss 10f  ; wire load estimate
.ends test_peak
