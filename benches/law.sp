* law: gain against vctrl at 1 MHz, bandwidth and supply sensitivity
.include cells/vga_core.spice

* supply, with a series source for the +1 mV run
Vsup vnom 0 {vdd}
Vdel vdd vnom 0
Vgnd vss 0 0

* reference current and control
Iref vdd iref 10u
Rref vdd iref 100meg
Vctl ctl 0 0.9
Rctl ctl vbridge 1k

* test mode idle
* The DAC string belongs to the test path and is not drawn with the core, so
* the string source feeds the replica directly and only the core is simulated.
Vten ten 0 0
Rtenb vdd tenb 100
Rtst vdd itest 1meg

* source, 2 x 500 Ohm
Vsp sp 0 dc {vdd/2} ac 0.5
Vsn sn 0 dc {vdd/2} ac -0.5
Rsp sp inp 500
Rsn sn inn 500

XCORE inp inn outp outn vbridge iref ten tenb vg0 vg0 itest vdd vss vga_core
Clp outp vss 100f
Cln outn vss 100f

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(vnom) v(outp) v(outn) v(xcore.o2p) v(xcore.o2n) v(xcore.o3p) v(xcore.o3n) v(xcore.o4p) v(xcore.o4n) v(xcore.o5p) v(xcore.o5n)

setplot const
let supply = 0
let step = 0.02
op
let const.supply = v(vnom)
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

* the fall: from 6 dB below the peak to 110 dB below it, or to vdd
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
let fine_step = 0.001
let fine_count = floor((coarse_v[last] - coarse_v[first])/fine_step) + 1
let fine_v = coarse_v[first] + fine_step*vector(fine_count)
let fine_g = vector(fine_count)

* fine sweep at 1 MHz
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
wrdata law_gain.txt gain_db

* output common mode of C2 to C5 along the sweep
setplot const
let v_start = fine_v[0]
let v_stop = fine_v[fine_count - 1]
dc Vctl $&v_start $&v_stop 0.002
let vocm_c2 = (v(xcore.o2p) + v(xcore.o2n))/2
let vocm_c3 = (v(xcore.o3p) + v(xcore.o3n))/2
let vocm_c4 = (v(xcore.o4p) + v(xcore.o4n))/2
let vocm_c5 = (v(xcore.o5p) + v(xcore.o5n))/2
wrdata law_vocm.txt vocm_c2 vocm_c3 vocm_c4 vocm_c5

* Top of the range: response, -3 dB found in log frequency, and the gain at
* vdd + 1 mV. Only the top is swept in frequency, since every figure but the
* range is taken there.
setplot const
let top_bw = -1
let top_gain = 0
let top_gain_hi = 0
shell python3 $ROOT/meas/vga_meas.py top law_gain.txt vctrl gain_db top.cmd
source top.cmd
setcirc 2
alter Vctl dc = $&top_v
ac dec 20 1meg 1g
let gain_db = vdb(outp,outn)
let phase_deg = 180/pi*cph(v(outp) - v(outn))
wrdata law_response.txt gain_db phase_deg
let target = gain_db[0] - 3
let j = 1
while j < length(gain_db)
  if gain_db[j] < target
    let share = (gain_db[j-1] - target)/(gain_db[j-1] - gain_db[j])
    let const.top_bw = real(frequency[j-1])*(real(frequency[j])/real(frequency[j-1]))^share
    break
  end
  let j = j + 1
end
let const.top_gain = gain_db[0]
alter Vdel dc = 1m
ac lin 1 1meg 1meg
let const.top_gain_hi = vdb(outp,outn)
alter Vdel dc = 0

setplot new
let bw_hz = const.top_bw
let gain_db = const.top_gain
let gain_hi_db = const.top_gain_hi
wrdata law_top.txt bw_hz gain_db gain_hi_db
.endc
.end
