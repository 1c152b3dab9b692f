* Fixed output cell (C6)
.subckt vga_cell_out inp inn outp outn vbn vbp vdd vss

* input pair and tail
XM1 outn inp tail vss sg13_lv_nmos w=24u l=0.5u ng=4     ; moderate inversion at 35 uA for linear range, small Miller load on C5
XM2 outp inn tail vss sg13_lv_nmos w=24u l=0.5u ng=4     ; matches XM1
XMT tail vbn vss vss sg13_lv_nmos w=49u l=7u ng=7        ; 70 uA, seven mirror units

* load
XR1 vdd outn vss rppd w=2u l=184.9u                      ; 24 kOhm, 20 dB against the pair's own gds
XR2 vdd outp vss rppd w=2u l=184.9u                      ; matches XR1
XMS1 outn vbp vdd vdd sg13_lv_pmos w=14u l=2u ng=2       ; 20 uA leaves 0.36 V on the resistor; short L keeps the output cap low
XMS2 outp vbp vdd vdd sg13_lv_pmos w=14u l=2u ng=2       ; matches XMS1

.ends vga_cell_out
