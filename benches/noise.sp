* noise: input-referred noise at 1 MHz at the top of the dB-linear range
.include cells/vga_core.spice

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

* source, 2 x 500 Ohm, noiseless
Vsp sp 0 dc {vdd/2} ac 0.5
Vsn sn 0 dc {vdd/2} ac -0.5
Rsp sp inp 500 noisy=0
Rsn sn inn 500 noisy=0

XCORE inp inn outp outn vbridge iref ten tenb istr vg0 itest vdd vss vga_core
Clp outp vss 100f
Cln outn vss 100f

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4

setplot const
let supply = 0
let gain_lin = 0
let sweep_top_v = 0
let sweep_range_db = 0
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
wrdata noise_gain.txt gain_db

* top of the range
shell python3 $ROOT/meas/vga_meas.py top noise_gain.txt vctrl gain_db top.cmd
source top.cmd
setcirc 2
alter Vctl dc = $&top_v
let const.sweep_top_v = top_v
let const.sweep_range_db = range_db

* gain and noise there
ac lin 1 1meg 1meg
let gain_top = mag(v(outp) - v(outn))
let const.gain_lin = gain_top
noise v(outp,outn) Vsp lin 1 1meg 1meg 1
let irn_nv = 1e9*onoise_spectrum/const.gain_lin
echo "irn_nv = $&irn_nv"

* main contributors, found by their nets in the schematic or extracted core
shell python3 $ROOT/benches/noise_groups.py noise_groups.cmd
source noise_groups.cmd

* noise every 10 dB of gain down the range, for the datasheet
* Sourcing the two scripts loaded two circuits of their own, so the core is circuit 3.
setcirc 3
setplot const
let top = 0
while fine_v[top] < sweep_top_v - 1e-6
  let top = top + 1
end
let sweep_count = floor(sweep_range_db/10) + 1
let sweep_v = vector(sweep_count)
let sweep_gain = vector(sweep_count)
let sweep_irn = vector(sweep_count)
let k = top
let m = 0
while m < sweep_count
  while fine_g[k] > fine_g[top] - 10*m
    let k = k + 1
  end
  let sweep_v[m] = fine_v[k]
  let m = m + 1
end
let m = 0
while m < sweep_count
  alter Vctl dc = sweep_v[m]
  ac lin 1 1meg 1meg
  let const.sweep_gain[const.m] = mag(v(outp) - v(outn))
  destroy $curplot
  setplot const
  noise v(outp,outn) Vsp lin 1 1meg 1meg 1
  let const.sweep_irn[const.m] = 1e9*onoise_spectrum/const.sweep_gain[const.m]
  destroy $curplot
  setplot const
  let m = m + 1
end
setplot new
let vctrl = const.sweep_v
let gain_db = db(const.sweep_gain)
let irn_nv = const.sweep_irn
setscale vctrl
wrdata noise_sweep.txt gain_db irn_nv
.endc
.end
