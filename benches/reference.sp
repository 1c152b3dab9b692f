* reference: judge reference start-up, settling, headroom and threshold step with the threshold string
*
* One transient holds both start-up cases. The supply ramps from 0 V with ten
* following it, ten falls at 20 us and rises again at 28 us on the live
* supply. The sequencer releases the first rst 48 clocks of 4 MHz after it
* raises ten, so each case reads the string current 12 us after ten crosses
* vdd/2 and compares it with its level 16 to 20 us after ten rises. The operating
* point comes after the transient with ten held high (hold=1).
.param hold=0 tramp=1u toff=20u ton=28u
.param low={hold ? vdd : 0} high={hold ? 0 : vdd}

Vsup vdd 0 PWL(0 {low} {tramp} {vdd})
Vgnd vss 0 0
Vten ten 0 PWL(0 {low} {tramp} {vdd} {toff} {vdd} {toff+10n} {low} {ton} {low} {ton+10n} {vdd})
Vtenb tenb 0 PWL(0 0 {toff} 0 {toff+10n} {high} {ton} {high} {ton+10n} 0)

* The reference has its own supply branch, so its current with ten low is
* read alone.
Vref_sup vdd vdd_ref 0

* test bias from the core's bias block, 10 uA reference
Iref vdd iref 10u
Xbias iref vbp vbp_out vcm_in vcm_mid vcm_out istr isink itest ten tenb vdd vss vga_bias
Ristr istr vss 50k
Risink isink vss 50k

* test path loads: rst held high, so det_bias carries the four coupling caps
Vrst rst 0 PWL(0 0 {tramp} {vdd})
Vthsel thsel 0 0
Vchop chop 0 0
Vout outp 0 PWL(0 0 {tramp} {vdd-0.36})
Voutn outn 0 PWL(0 0 {tramp} {vdd-0.36})

Xreference ithreshold refgate refgate itest tenb vdd_ref vss test_reference
Xthreshold ithreshold det_bias base thl_p thl_n thu_p thu_n ten tenb vdd vss test_threshold
Xpeak outp outn det_bias base thl_p thl_n thu_p thu_n itest rst thsel ten tenb
+ chop hold_sig hold_ref nbias vdd vss test_peak
Cw1 ithreshold vss 10f
Cw2 refgate vss 5f
Cw3 det_bias vss 15f

.control
option method=gear reltol=1e-4

* start-up
* A transient after alterparam and reset stops on a too small time step in
* the HBTs' self-heating, so the transient comes first.
save @n.xthreshold.xmn2.nsg13_lv_nmos[ids] i(Vref_sup)
tran 20n 48u 0 100n
let istring = 1e6*@n.xthreshold.xmn2.nsg13_lv_nmos[ids]
let ramp_final = -1
let ramp_at12 = -1
let live_final = -1
let live_at12 = -1
let ioff = -1
meas tran ramp_final avg istring from=16.5u to=20u
meas tran ramp_at12 find istring at=12.5u
meas tran ioff avg i(Vref_sup) from=25u to=28u
meas tran live_final avg istring from=44u to=48u
meas tran live_at12 find istring at=40.005u

* Each figure is printed only when its measurements succeeded, since a failed
* meas keeps its old value.
if ioff > -1e-6
  let off_current_na = 1e9*ioff
  echo "off_current_na = $&off_current_na"
end
if ramp_final > 0 & ramp_at12 > 0 & live_final > 0 & live_at12 > 0
  let ramp_error = 100*abs(ramp_at12 - ramp_final)/ramp_final
  let live_error = 100*abs(live_at12 - live_final)/live_final
  echo "settle_error_ramp_pct = $&ramp_error"
  echo "settle_error_live_pct = $&live_error"
  if ramp_error > live_error
    echo "settle_error_pct = $&ramp_error"
    echo "start_current_ua = $&ramp_final"
  else
    echo "settle_error_pct = $&live_error"
    echo "start_current_ua = $&live_final"
  end
end

* operating point with ten high on a settled supply
alterparam hold=1
reset
op
let string_current_ua = 1e6*@n.xthreshold.xmn2.nsg13_lv_nmos[ids]
let threshold_step_mv = 1e3*(v(thl_p) - v(base))
let vsrc = v(xreference.vsrc)
let heads = vector(5)
let heads[0] = vsrc - v(xreference.va) - @n.xreference.xma1.nsg13_lv_pmos[vdss]
let heads[1] = vsrc - v(xreference.va) - @n.xreference.xma2.nsg13_lv_pmos[vdss]
let heads[2] = vsrc - v(xreference.vb) - @n.xreference.xmb1.nsg13_lv_pmos[vdss]
let heads[3] = vsrc - v(xreference.vb) - @n.xreference.xmb2.nsg13_lv_pmos[vdss]
let heads[4] = vsrc - v(ithreshold) - @n.xreference.xmo1.nsg13_lv_pmos[vdss]
let mirror_headroom_mv = 1e3*vecmin(heads)
let amps = vector(5)
let amps[0] = v(xreference.nd) - v(xreference.tail) - @n.xreference.xm1.nsg13_lv_nmos[vdss]
let amps[1] = v(refgate) - v(xreference.tail) - @n.xreference.xm2.nsg13_lv_nmos[vdss]
let amps[2] = vsrc - v(xreference.nd) - @n.xreference.xm3.nsg13_lv_pmos[vdss]
let amps[3] = vsrc - v(refgate) - @n.xreference.xm4.nsg13_lv_pmos[vdss]
let amps[4] = v(xreference.tail) - @n.xreference.xm5.nsg13_lv_nmos[vdss]
let amplifier_headroom_mv = 1e3*vecmin(amps)
let supply_switch_drop_mv = 1e3*(v(vdd) - vsrc)
let amplifier_offset_uv = 1e6*(v(xreference.va) - v(xreference.vb))
echo "string_current_ua = $&string_current_ua"
echo "threshold_step_mv = $&threshold_step_mv"
echo "mirror_headroom_mv = $&mirror_headroom_mv"
echo "amplifier_headroom_mv = $&amplifier_headroom_mv"
echo "supply_switch_drop_mv = $&supply_switch_drop_mv"
echo "amplifier_offset_uv = $&amplifier_offset_uv"
.endc
.end
