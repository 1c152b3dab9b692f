* supply: core supply current with vctrl swept over 0 to vdd, test mode idle
.include cells/vga_core.spice

* The core has its own supply so that bench loads stay out of the figure.
Vsup vdd 0 {vdd}
Vbench vb 0 {vdd}
Vgnd vss 0 0

* reference current, control ramp
Iref vb iref 10u
Rref vb iref 100meg
Vctl ctl 0 pwl(0 0 10u 0 210u {vdd} 220u {vdd})
Rctl ctl vbridge 1k

* test mode idle, string stand-in
Vten ten 0 0
Rtenb vb tenb 100
Rstr istr vg0 38k
Rtst vb itest 1meg

* quiet source, 2 x 500 Ohm
Vsp sp 0 {vdd/2}
Vsn sn 0 {vdd/2}
Rsp sp inp 500
Rsn sn inn 500

XCORE inp inn outp outn vbridge iref ten tenb istr vg0 itest vdd vss vga_core
Clp outp vss 100f
Cln outn vss 100f

.control
option method=gear reltol=1e-4
save i(Vsup) v(vbridge)
tran 0.2u 220u 0 0.5u
let idd = -i(Vsup)
let idd_max_ua = 1e6*vecmax(idd)
echo "idd_max_ua = $&idd_max_ua"
.endc
.end
