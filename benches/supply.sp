* supply: the IP's supply current with vctrl swept over 0 to vdd, test mode idle
.include cells/vga_core.spice
.include cells/test_path.spice
.include cells/helvane_vga.spice

* The IP has its own supply, so bench loads stay out of the figure.
Vsup vdd 0 {vdd}
Vbench vb 0 {vdd}

* reference current, control ramp
Iref vb iref 10u
Vctl ctl 0 pwl(0 0 20u 0 220u {vdd} 230u {vdd})
Rctl ctl vctrl 1k

* tester lines idle: test_en low, clock stopped, 50 Ohm
Vclk clk_src 0 0
Vrst rst_src 0 {vdd}
Vten ten_src 0 0
Vstart start_src 0 0
Rclk clk_src clk 50
Rrst rst_src rst_n 50
Rten ten_src test_en 50
Rstart start_src start 50

* quiet source, 2 x 500 Ohm
Vsp sp 0 {vdd/2}
Vsn sn 0 {vdd/2}
Rsp sp inp 500
Rsn sn inn 500

Xdut inp inn outp outn vctrl iref clk rst_n test_en start
+ word7 word6 word5 word4 word3 word2 word1 word0 done vdd 0 helvane_vga
Clp outp 0 100f
Cln outn 0 100f
Cword7 word7 0 50f
Cword6 word6 0 50f
Cword5 word5 0 50f
Cword4 word4 0 50f
Cword3 word3 0 50f
Cword2 word2 0 50f
Cword1 word1 0 50f
Cword0 word0 0 50f
Cdone done 0 50f

.control
option method=gear reltol=1e-4 klu
save i(Vsup) v(vctrl)
tran 0.2u 230u 0 0.5u

* The first 10 us hold the start-up of the bias and the string.
let idd = -i(Vsup)
meas tran idd_peak max idd from=10u to=230u
let idd_max_ua = 1e6*idd_peak
echo "idd_max_ua = $&idd_max_ua"
.endc
.end
