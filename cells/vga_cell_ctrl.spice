* Controlled gain cell with subthreshold bridge (C2 to C5)
.subckt vga_cell_ctrl inp inn outp outn vbridge vbn vbp vdd vss

* input pair and tail
XM1 outn inp tail vss sg13_lv_nmos w=20u l=0.5u ng=4     ; weak inversion at 7.5 uA for gm near 200 uS
XM2 outp inn tail vss sg13_lv_nmos w=20u l=0.5u ng=4     ; matches XM1
XMT tail vbn vss vss sg13_lv_nmos w=10.5u l=7u ng=2      ; 15 uA, 73 um2, 0.25 V overdrive, one finger per half-cell

* complementary load
XMD1 outn outn vdd vdd sg13_lv_pmos w=10u l=2u ng=2      ; 20 um2 diode, 5.5 uA, sets V_ocm near 0.7 V
XMD2 outp outp vdd vdd sg13_lv_pmos w=10u l=2u ng=2      ; matches XMD1
XMS1 outn vbp vdd vdd sg13_lv_pmos w=6.3u l=9u           ; 2 uA source (27% share), 57 um2, 0.26 V overdrive
XMS2 outp vbp vdd vdd sg13_lv_pmos w=6.3u l=9u           ; matches XMS1

* bridge
XMB outp vbridge outn vss sg13_lv_nmos w=20u l=0.5u ng=4 ; W/L 40 keeps I_F of a few uA in weak inversion

.ends vga_cell_ctrl
