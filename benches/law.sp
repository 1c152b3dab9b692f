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
let fine_gh = vector(fine_count)
let fine_bw = vector(fine_count)

* fine sweep with a frequency sweep at each point, -3 dB found in log frequency
let k = 0
while k < fine_count
  alter Vctl dc = fine_v[k]
  ac dec 20 1meg 1g
  let gain = vdb(outp,outn)
  let target = gain[0] - 3
  let bw = -1
  let j = 1
  while j < length(gain)
    if gain[j] < target
      let share = (gain[j-1] - target)/(gain[j-1] - gain[j])
      let bw = real(frequency[j-1])*(real(frequency[j])/real(frequency[j-1]))^share
      break
    end
    let j = j + 1
  end
  let const.fine_g[const.k] = gain[0]
  let const.fine_bw[const.k] = bw
  destroy $curplot
  setplot const
  let k = k + 1
end

* the same sweep at vdd + 1 mV
alter Vdel dc = 1m
let k = 0
while k < fine_count
  alter Vctl dc = fine_v[k]
  ac lin 1 1meg 1meg
  let gain = vdb(outp,outn)
  let const.fine_gh[const.k] = gain
  destroy $curplot
  setplot const
  let k = k + 1
end
alter Vdel dc = 0

setplot new
let vctrl = const.fine_v
let gain_db = const.fine_g
let gain_hi_db = const.fine_gh
let bw_hz = const.fine_bw
setscale vctrl
wrdata law_gain.txt gain_db gain_hi_db bw_hz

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

* response at the top of the range, for the datasheet
shell python3 $ROOT/meas/vga_meas.py top law_gain.txt vctrl gain_db top.cmd
source top.cmd
setcirc 2
alter Vctl dc = $&top_v
ac dec 20 1meg 1g
let gain_db = vdb(outp,outn)
let phase_deg = 180/pi*cph(v(outp) - v(outn))
wrdata law_response.txt gain_db phase_deg
.endc
.end
