* AC coupling pair with rhigh common-mode feed
.subckt vga_coupling inp inn outp outn vcm vdd vss cap_side=36.5u res_len=308.8u
XCP inp outp cap_cmim w={cap_side} l={cap_side}
XCN inn outn cap_cmim w={cap_side} l={cap_side}
XRP outp vcm vss rhigh w=0.5u l={res_len}
XRN outn vcm vss rhigh w=0.5u l={res_len}
.ends vga_coupling
