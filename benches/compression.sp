* compression: output 1 dB compression at 2 MHz at the top of the dB-linear range
.include cells/vga_core.spice

* The amplitude steps are set here and read back by compression_post.py, so
* keep freq, periods, steps and ratio equal in both files.
.param freq=2meg periods=6 steps=16 ratio=1.25
.param core_start=0.2m c6_start=4m

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* reference current and control
Iref vdd iref 10u
Rref vdd iref 100meg
Vctl ctl 0 0.9
Rctl ctl vbridge 1k

* test mode idle, the DAC string on its source as in normal use
Vten ten 0 0
Rtenb vdd tenb 100
Xstring vg0 dac1 dac2 dac3 dac4 dac5 dac6 istr vss test_string
Rtst vdd itest 1meg

* core source, 2 x 500 Ohm, amplitude rising at zero crossings
Vsp sp 0 dc {vdd/2} ac 0.5
Vsn sn 0 dc {vdd/2} ac -0.5
Bsp tp sp v = 0.5*core_start*pow(ratio, min(floor(time*freq/periods), steps - 1))*sin(2*pi*freq*time)
Bsn tn sn v = -0.5*core_start*pow(ratio, min(floor(time*freq/periods), steps - 1))*sin(2*pi*freq*time)
Rsp tp inp 500
Rsn tn inn 500

XCORE inp inn outp outn vbridge iref ten tenb istr vg0 itest vdd vss vga_core
Clp outp vss 100f
Cln outn vss 100f

* C6 alone, through its own coupling pair from about the output impedance of C5
Iref6 vdd iref6 10u
Rref6 vdd iref6 100meg
XBIAS6 iref6 vbp6 vbpo6 vcmi6 vcmm6 vcmo6 istr6 isnk6 itst6 vss vdd vdd vss vga_bias
Rstr6 istr6 vss 1meg
Rsnk6 vdd isnk6 1meg
Rtst6 vdd itst6 1meg
Bcp cp vcmm6 v = 0.5*c6_start*pow(ratio, min(floor(time*freq/periods), steps - 1))*sin(2*pi*freq*time)
Bcn cn vcmm6 v = -0.5*c6_start*pow(ratio, min(floor(time*freq/periods), steps - 1))*sin(2*pi*freq*time)
Rcp cp c6ip 10k
Rcn cn c6in 10k
XK6 c6ip c6in c6gp c6gn vcmo6 vdd vss vga_coupling cap_side=36.5u res_len=308.8u
XC6 c6gp c6gn c6op c6on iref6 vbpo6 vdd vss vga_cell_out
Clp6 c6op vss 100f
Cln6 c6on vss 100f

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(vdd) v(outp) v(outn) v(tp) v(tn) v(c6op) v(c6on) v(cp) v(cn)

setplot const
let supply = 0
let step = 0.02
op
let const.supply = v(vdd)
destroy $curplot
setplot const

* coarse sweep at 1 MHz
let count = floor((supply - 0.5)/step) + 1
let coarse_v = 0.5 + step*vector(count)
let coarse_g = vector(count)
let k = 0
while k < count
  alter Vctl dc = coarse_v[k]
  ac lin 1 1meg 1meg
  let gain = vdb(outp,outn)
  let const.coarse_g[const.k] = gain
  destroy $curplot
  setplot const
  let k = k + 1
end

* fine sweep over the fall, 6 dB to 110 dB below the peak
let peak = vecmax(coarse_g)
let first = 0
let last = count - 1
let k = 0
while k < count
  if coarse_g[k] >= peak - 6
    let first = k
  end
  let k = k + 1
end
let k = count - 1
while k > first
  if coarse_g[k] <= peak - 110
    let last = k
  end
  let k = k - 1
end
let fine_count = floor((coarse_v[last] - coarse_v[first])/0.001) + 1
let fine_v = coarse_v[first] + 0.001*vector(fine_count)
let fine_g = vector(fine_count)
let k = 0
while k < fine_count
  alter Vctl dc = fine_v[k]
  ac lin 1 1meg 1meg
  let gain = vdb(outp,outn)
  let const.fine_g[const.k] = gain
  destroy $curplot
  setplot const
  let k = k + 1
end
setplot new
let vctrl = const.fine_v
let gain_db = const.fine_g
setscale vctrl
wrdata compression_gain.txt gain_db

* top of the range
shell python3 $ROOT/meas/vga_meas.py top compression_gain.txt vctrl gain_db top.cmd
source top.cmd
setcirc 2
alter Vctl dc = $&top_v

* amplitude steps, 6 periods each
option klu
tran 5n 48u 0 5n
let out_diff = v(outp) - v(outn)
let in_diff = v(tp) - v(tn)
let c6_out_diff = v(c6op) - v(c6on)
let c6_in_diff = v(cp) - v(cn)
wrdata compression_tran.txt out_diff in_diff c6_out_diff c6_in_diff
.endc
.end
