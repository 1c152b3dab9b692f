* Gain core: six-cell cascade, coupling, bias and replica
.subckt vga_core inp inn outp outn vbridge iref ten tenb istr vg0 itest vdd vss

* bias
XBIAS iref vbp vbp_out vcm_in vcm_mid vcm_out istr rep_ocm itest ten tenb vdd vss vga_bias

* C1
XK0 inp inn g1p g1n vcm_in vdd vss vga_coupling cap_side=72.9u res_len=2470.6u  ; 8 pF, 8 MOhm for 1.3 nV/rtHz of rhigh noise
XC1 g1p g1n o1p o1n iref vdd vss vga_cell_in

* C2, three ctrl cells in parallel for 45 uA and lower noise
XK1 o1p o1n g2p g2n vcm_mid vdd vss vga_coupling cap_side=57.7u res_len=1235.3u ; 5 pF, 4 MOhm, quiet ahead of the low-gain C2
XC2A g2p g2n o2p o2n vbridge iref vbp vdd vss vga_cell_ctrl
XC2B g2p g2n o2p o2n vbridge iref vbp vdd vss vga_cell_ctrl
XC2C g2p g2n o2p o2n vbridge iref vbp vdd vss vga_cell_ctrl

* C3 to C5
XK2 o2p o2n g3p g3n vcm_mid vdd vss vga_coupling cap_side=36.5u res_len=308.8u  ; 2 pF, 1 MOhm, 80 kHz highpass
XC3 g3p g3n o3p o3n vbridge iref vbp vdd vss vga_cell_ctrl
XK3 o3p o3n g4p g4n vcm_mid vdd vss vga_coupling cap_side=36.5u res_len=308.8u  ; 2 pF, 1 MOhm
XC4 g4p g4n o4p o4n vbridge iref vbp vdd vss vga_cell_ctrl
XK4 o4p o4n g5p g5n vcm_mid vdd vss vga_coupling cap_side=36.5u res_len=308.8u  ; 2 pF, 1 MOhm
XC5 g5p g5n o5p o5n vbridge iref vbp vdd vss vga_cell_ctrl

* C6
XK5 o5p o5n g6p g6n vcm_out vdd vss vga_coupling cap_side=36.5u res_len=308.8u  ; 2 pF, 1 MOhm
XC6 g6p g6n outp outn iref vbp_out vdd vss vga_cell_out

* replica
XREP vg0 rep_ocm iref vbp vcm_mid vdd vss test_replica

.ends vga_core
