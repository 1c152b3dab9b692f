* Fixed low-noise input cell (C1)
.subckt vga_cell_in inp inn outp outn vbn vdd vss

* input pair and tail
XM1 outn inp tail vss sg13_lv_nmos w=80u l=0.5u ng=16    ; ctrl pair density at 30 uA, gm near 820 uS for 6 nV/rtHz
XM2 outp inn tail vss sg13_lv_nmos w=80u l=0.5u ng=16    ; matches XM1
XMT tail vbn vss vss sg13_lv_nmos w=42u l=7u ng=6        ; 60 uA, six mirror units

* resistor load
XR1 vdd outn vss rppd w=2u l=123.4u                      ; 16 kOhm for 19.5 dB, so the later cells add little noise
XR2 vdd outp vss rppd w=2u l=123.4u                      ; matches XR1

.ends vga_cell_in
