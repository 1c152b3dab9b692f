* judge_noise: decision noise of the judge, an estimate from .noise of the detectors and the comparator stages

* Devices are silent in the judge bench's transient, so we take the noise at
* the latch input from .noise at the operating point of acquisition and refer
* it to the tone level at each window edge. Runs outside CI.

* supply and test bias
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Iitest itest 0 10u

* test mode in acquisition, lower threshold selected, no strobe
Vten ten 0 {vdd}
Vtenb tenb 0 0
Vrst rst 0 0
Vthsel thsel 0 0
Vchop chop 0 0
Vstrobe strobe 0 0

* tone on the core's outputs around base, amp is the differential peak
* (ac 1 only so that .noise accepts it as its input source)
Vamp amp 0 dc 0 ac 1
Btonep outp base V = v(amp)/2*sin(6.283185307e6*time)
Btonen base outn V = v(amp)/2*sin(6.283185307e6*time)

Xreference ithreshold refgate refgate itest tenb vdd vss test_reference
Xthreshold ithreshold det_bias base thl_p thl_n thu_p thu_n ten tenb vdd vss test_threshold
Xpeak outp outn det_bias base thl_p thl_n thu_p thu_n itest rst thsel ten tenb
+ chop hold_sig hold_ref nbias vdd vss test_peak
Xcomparator hold_sig hold_ref nbias rst strobe ten cmp vdd vss test_comparator

* floating nodes
* The reference gates and the storage nodes float in acquisition. Noiseless
* 100 MOhm resistors hold them at their reset levels for the operating point
* and pass everything above 2 kHz, under the 10 kHz band edge.
Rrefp xpeak.refp det_bias 100meg noisy=0
Rrefn xpeak.refn det_bias 100meg noisy=0
Rx2p xcomparator.x2p xcomparator.vcm 100meg noisy=0
Rx2n xcomparator.x2n xcomparator.vcm 100meg noisy=0
Rx3p xcomparator.x3p xcomparator.vcm 100meg noisy=0
Rx3n xcomparator.x3n xcomparator.vcm 100meg noisy=0

* AC drive of the comparator input and of the second stage input
Iacsig 0 hold_sig dc 0 ac 0
Iacref hold_ref 0 dc 0 ac 0
Iac2p 0 xcomparator.x2p dc 0 ac 0
Iac2n xcomparator.x2n 0 dc 0 ac 0

* temperature in kelvin for the sampled kT/C terms
Btemp kelvin 0 V = temper + 273.15
Rtemp kelvin 0 1k noisy=0

.control
set num_threads=1
option method=gear reltol=1e-4
op
setplot const
let kelvin = op1.kelvin
let hold_offset_mv = 1e3*(op1.hold_sig - op1.hold_ref)
let gain_latch = 0
let gain_x2 = 0
let onoise = 0
let low_hold = 0
let high_hold = 0
let edges = vector(2)
let slopes = vector(2)

* gains to the latch input, from the comparator input and from the second stage input
alter Iacsig ac = 1u
alter Iacref ac = 1u
ac lin 1 10k 10k
let const.gain_latch = mag((v(xcomparator.x3p) - v(xcomparator.x3n))/(v(hold_sig) - v(hold_ref)))
destroy $curplot
setplot const
alter Iacsig ac = 0
alter Iacref ac = 0
alter Iac2p ac = 1u
alter Iac2n ac = 1u
ac lin 1 10k 10k
let const.gain_x2 = mag((v(xcomparator.x3p) - v(xcomparator.x3n))/(v(xcomparator.x2p) - v(xcomparator.x2n)))
destroy $curplot
setplot const
alter Iac2p ac = 0
alter Iac2n ac = 0

* continuous noise at the latch input
* A decision compares the strobe instant with the instant stored at the
* release of rst, 16 us or more earlier and far beyond the 0.6 us poles, so
* the two samples are uncorrelated and the band's power counts twice.
noise v(xcomparator.x3p, xcomparator.x3n) Vamp dec 20 10k 100meg
* the integrated plot is the current one after the analysis
let const.onoise = onoise_total
setplot const
let latch_noise_uv = 1e6*sqrt(2)*onoise

* sampled noise
* Each step freezes kT/C on the reference gates (3.3 pF and the detector
* gate) when the clamps open, and on the storage nodes (1 pF and the gates
* behind them) when rst falls. The reference detector follows the mean of
* its two gates.
let ktc_ref_uv = 1e6*sqrt(1.380649e-23*kelvin/3.4e-12)/sqrt(2)*gain_latch
let ktc_x2_uv = 1e6*sqrt(2*1.380649e-23*kelvin/1.15e-12)*gain_x2
let ktc_x3_uv = 1e6*sqrt(2*1.380649e-23*kelvin/1.05e-12)
let total_uv = sqrt(latch_noise_uv^2 + ktc_ref_uv^2 + ktc_x2_uv^2 + ktc_x3_uv^2)
let input_noise_uv = total_uv/gain_latch

* detector slope at each edge
* The edges are 160 mVpp over and under 3 dB, differential at the core's
* outputs, and amp is the differential peak, half of that. Tones 0.25 dB either side of an edge give the hold node's mean
* over the last two periods, once it has settled.
let edges[0] = 0.160/sqrt(2)/2
let edges[1] = 0.160*sqrt(2)/2
let e = 0
while e < 2
  let amp_v = edges[e]*10^(-0.25/20)
  alter Vamp dc = $&amp_v
  tran 10n 10u 0 10n
  meas tran hold_mean avg v(hold_sig) from=8u to=10u
  let const.low_hold = hold_mean
  destroy $curplot
  setplot const
  let amp_v = edges[e]*10^(0.25/20)
  alter Vamp dc = $&amp_v
  tran 10n 10u 0 10n
  meas tran hold_mean avg v(hold_sig) from=8u to=10u
  let const.high_hold = hold_mean
  destroy $curplot
  setplot const
  let slopes[e] = (high_hold - low_hold)/0.5
  let e = e + 1
end

* decision noise in dB of tone level
let lower_slope_uv_per_db = 1e6*slopes[0]
let upper_slope_uv_per_db = 1e6*slopes[1]
let lower_noise_db = input_noise_uv/lower_slope_uv_per_db
let upper_noise_db = input_noise_uv/upper_slope_uv_per_db
* A failed operating point leaves the hold nodes tens of mV apart; a good one
* leaves them within about 0.5 mV (0.52 mV at tt).
let ok = (latch_noise_uv gt 0) and (abs(hold_offset_mv) lt 2) and (gain_latch gt 1) and (lower_slope_uv_per_db gt 0) and (upper_slope_uv_per_db gt 0)
if ok
  echo "hold_offset_mv = $&hold_offset_mv"
  echo "gain_latch = $&gain_latch"
  echo "latch_noise_uv = $&latch_noise_uv"
  echo "ktc_ref_uv = $&ktc_ref_uv"
  echo "ktc_x2_uv = $&ktc_x2_uv"
  echo "ktc_x3_uv = $&ktc_x3_uv"
  echo "input_noise_uv = $&input_noise_uv"
  echo "lower_slope_uv_per_db = $&lower_slope_uv_per_db"
  echo "upper_slope_uv_per_db = $&upper_slope_uv_per_db"
  echo "lower_noise_db = $&lower_noise_db"
  echo "upper_noise_db = $&upper_noise_db"
else
  echo "judge_noise: operating point, gain or detector slope out of range"
end
.endc
.end
