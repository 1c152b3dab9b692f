* Bias mirrors from the 10 uA reference
.subckt vga_bias iref vbp vbp_out vcm_in vcm_mid vcm_out istr isink itest ten tenb vdd vss

* reference diode
XMR iref iref vss vss sg13_lv_nmos w=7u l=7u              ; mirror unit, 10 uA at 0.25 V overdrive

* PMOS source line
XMNP vbp iref vss vss sg13_lv_nmos w=7u l=7u              ; one unit, 10 uA
XMPP vbp vbp vdd vdd sg13_lv_pmos w=31.5u l=9u ng=5       ; five source units, 2 uA each

* C6 source line
XMNO vbp_out iref vss vss sg13_lv_nmos w=7u l=7u          ; one unit, 10 uA
XMPD vbp_out vbp_out vdd vdd sg13_lv_pmos w=7u l=2u       ; half of a C6 source, 0.26 V overdrive

* common-mode references
* Each reference is a pair replica at the pair current density on top of an
* rppd drop, so the cell tails sit at about 0.3 V at every corner.
XMPC1 vcm_in vbp vdd vdd sg13_lv_pmos w=6.3u l=9u         ; one source unit, 2 uA
XMNC1 vcm_in vcm_in src1 vss sg13_lv_nmos w=5.33u l=0.5u  ; pair density, 0.375 uA/um
XRC1 src1 vss vss rppd w=0.5u l=292u                      ; 150 kOhm, 0.3 V at 2 uA
XMPC2 vcm_mid vbp vdd vdd sg13_lv_pmos w=6.3u l=9u        ; one source unit, 2 uA
XMNC2 vcm_mid vcm_mid src2 vss sg13_lv_nmos w=5.33u l=0.5u ; pair density
XRC2 src2 vss vss rppd w=0.5u l=292u                      ; 150 kOhm
XMPC6 vcm_out vbp vdd vdd sg13_lv_pmos w=6.3u l=9u        ; one source unit, 2 uA
XMNC6 vcm_out vcm_out src6 vss sg13_lv_nmos w=2u l=0.5u   ; near the C6 pair density
XRC6 src6 vss vss rppd w=0.5u l=292u                      ; 150 kOhm

* string current and its matched sink
* Both stay on in normal use, so vg0 and the DAC taps rest at their test
* levels and the bridge line settles within the reset phase. The source sits
* on the top DAC tap, only 0.15 to 0.19 V under vdd, so it runs in deep weak
* inversion, where it saturates within a few kT/q.
XMNS pstr iref vss vss sg13_lv_nmos w=11u l=21u           ; 6.7 uA, four replica units at the top of the range at tt, 231 um2
XMPS pstr pstr vdd vdd sg13_lv_pmos w=300u l=5u ng=12     ; W/L 60 keeps vdsat near 0.11 V at tt, L=5u against the Vds difference
XMPO istr pstr vdd vdd sg13_lv_pmos w=300u l=5u ng=12     ; matches XMPS
XMNK isink iref vss vss sg13_lv_nmos w=11u l=21u          ; matches XMNS

* test path bias
XMNT dtst iref vss vss sg13_lv_nmos w=7u l=7u             ; one unit, 10 uA
XMTW itest ten dtst vss sg13_lv_nmos w=2u l=0.13u         ; test enable switch

.ends vga_bias
