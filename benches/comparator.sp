* comparator: first stage input pair headroom and stage gains in reset, detectors at their own levels

* supply and test bias
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Iitest itest 0 10u

* test mode, rst held, lower threshold selected, no strobe
Vten ten 0 {vdd}
Vtenb tenb 0 0
Vrst rst 0 {vdd}
Vthsel thsel 0 0
Vchop chop 0 0
Vstrobe strobe 0 0

* The core's outputs rest at base, which copies C6's load drop.
Voutp outp base 0
Voutn outn base 0

Xreference ithreshold refgate refgate itest tenb vdd vss test_reference
Xthreshold ithreshold det_bias base thl_p thl_n thu_p thu_n ten tenb vdd vss test_threshold
Xpeak outp outn det_bias base thl_p thl_n thu_p thu_n itest rst thsel ten tenb
+ chop hold_sig hold_ref nbias vdd vss test_peak
Xcomparator hold_sig hold_ref nbias rst strobe ten cmp vdd vss test_comparator

* AC drive of each stage's inputs, one stage at a time
Iacsig 0 hold_sig dc 0 ac 0
Iacref hold_ref 0 dc 0 ac 0
Iac2p 0 xcomparator.x2p dc 0 ac 0
Iac2n xcomparator.x2n 0 dc 0 ac 0

.control
set num_threads=1
option method=gear reltol=1e-4
op

* input pair, worst side
let headroom_sig = @n.xcomparator.xm1.nsg13_lv_nmos[vds] - @n.xcomparator.xm1.nsg13_lv_nmos[vdss]
let headroom_ref = @n.xcomparator.xm2.nsg13_lv_nmos[vds] - @n.xcomparator.xm2.nsg13_lv_nmos[vdss]
let pair_headroom_mv = 1e3*min(headroom_sig, headroom_ref)

* second pair and first tail
let headroom_2p = @n.xcomparator.xm4.nsg13_lv_nmos[vds] - @n.xcomparator.xm4.nsg13_lv_nmos[vdss]
let headroom_2n = @n.xcomparator.xm5.nsg13_lv_nmos[vds] - @n.xcomparator.xm5.nsg13_lv_nmos[vdss]
let stage2_headroom_mv = 1e3*min(headroom_2p, headroom_2n)
let tail_headroom_mv = 1e3*(@n.xcomparator.xm3.nsg13_lv_nmos[vds] - @n.xcomparator.xm3.nsg13_lv_nmos[vdss])

* comparator current, the three sinks from nbias
let comparator_ua = 1e6*(@n.xcomparator.xm3.nsg13_lv_nmos[ids] + @n.xcomparator.xm6.nsg13_lv_nmos[ids] + @n.xcomparator.xm7.nsg13_lv_nmos[ids])

* A failed operating point leaves the hold nodes or the current far off, so
* nothing is printed then and the row fails as not measured.
let hold_v = v(hold_sig)
let vdd_v = v(vdd)
let ok = (hold_v gt 0.3) and (hold_v lt vdd_v) and (comparator_ua gt 5) and (comparator_ua lt 20)
if ok
  echo "pair_headroom_mv = $&pair_headroom_mv"
  echo "stage2_headroom_mv = $&stage2_headroom_mv"
  echo "tail_headroom_mv = $&tail_headroom_mv"
  echo "comparator_ua = $&comparator_ua"
else
  echo "comparator: operating point out of range, hold_sig $&hold_v V, $&comparator_ua uA"
end

* gains at 10 kHz, with the storage switches on
alter Iacsig ac = 1u
alter Iacref ac = 1u
ac lin 1 10k 10k
let stage1 = mag((v(xcomparator.o1n) - v(xcomparator.o1p))/(v(hold_sig) - v(hold_ref)))
let stage1_gain = stage1
if op1.ok
  echo "stage1_gain = $&stage1_gain"
end

alter Iacsig ac = 0
alter Iacref ac = 0
alter Iac2p ac = 1u
alter Iac2n ac = 1u
ac lin 1 10k 10k
let stage2 = mag((v(xcomparator.o2n) - v(xcomparator.o2p))/(v(xcomparator.x2p) - v(xcomparator.x2n)))
let stage2_gain = stage2
if op1.ok
  echo "stage2_gain = $&stage2_gain"
end
.endc
.end
