* Model block of one coupling pair, sized by pair_side and pair_len

* supply and reference
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Iref vdd iref 10u
Rref vdd iref 100meg

* bias, test mode idle
Vten ten 0 0
Vtenb tenb 0 {vdd}
XBIAS iref vbp vbp_out vcm_in vcm_mid vcm_out istr isink itest ten tenb vdd vss vga_bias
Rstr istr vss 1meg
Rsink vdd isink 1meg
Rtest vdd itest 1meg

* pair_ref picks the reference that the pair's rhigh resistors return to (0 in, 1 mid, 2 out)
Eref ref 0 vol='(pair_ref == 0)*v(vcm_in) + (pair_ref == 1)*v(vcm_mid) + (pair_ref == 2)*v(vcm_out)'

* forward, input driven and output shorted to the reference
Vfp fwd_inp ref dc 0 ac 0.5
Vfn fwd_inn ref dc 0 ac -0.5
XKF fwd_inp fwd_inn fwd_outp fwd_outn ref vdd vss vga_coupling cap_side={pair_side} res_len={pair_len}
Vfsp fwd_outp ref 0
Vfsn fwd_outn ref 0

* reverse, input shorted to the reference and output driven
XKR ref ref rev_outp rev_outn ref vdd vss vga_coupling cap_side={pair_side} res_len={pair_len}
Vrp rev_outp ref dc 0 ac 0.5
Vrn rev_outn ref dc 0 ac -0.5

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let forward = 2*i(vfsp)
let reverse = -2*i(vrp)
let pair_c = imag(forward)/omega
let pair_g = real(reverse)
let pair_c22 = imag(reverse)/omega
let point = vector(1)
setscale point
wrdata pair.txt pair_c pair_g pair_c22
.endc
.end
