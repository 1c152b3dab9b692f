* reference_loop: loop gain of the judge reference's amplifier loop by Middlebrook's double injection
*
* The loop is opened between the amplifier output (amp) and the source gates
* (gate), which test_path joins. A series voltage and then a shunt current are
* injected there, each with the other side's loading in place, and the two
* return ratios give the loop gain T = (Tv*Ti - 1)/(Tv + Ti + 2).

Vsup vdd 0 {vdd}
Vgnd vss 0 0
Vten ten 0 {vdd}
Vtenb tenb 0 0

* test bias from the core's bias block, 10 uA reference
Iref vdd iref 10u
Xbias iref vbp vbp_out vcm_in vcm_mid vcm_out istr isink itest ten tenb vdd vss vga_bias
Ristr istr vss 50k
Risink isink vss 50k

* test path loads, rst high
Vrst rst 0 {vdd}
Vthsel thsel 0 0
Vchop chop 0 0
Vout outp 0 {vdd-0.36}
Voutn outn 0 {vdd-0.36}

Xreference ithreshold amp gate itest tenb vdd vss test_reference
Xthreshold ithreshold det_bias base thl_p thl_n thu_p thu_n ten tenb vdd vss test_threshold
Xpeak outp outn det_bias base thl_p thl_n thu_p thu_n itest rst thsel ten tenb
+ chop hold_sig hold_ref nbias vdd vss test_peak
Cw1 ithreshold vss 10f
Cw2 gate vss 5f
Cw3 det_bias vss 15f

* injection point: amp -> Vside -> junction -> Vinj -> gate
Vside amp junction 0
Vinj gate junction dc 0 ac 1
Iinj 0 junction dc 0 ac 0

.control
option method=gear reltol=1e-4

* voltage injection: Tv = -v(amp)/v(gate)
ac dec 20 10 1g
let tv = -v(amp)/v(gate)

* current injection: Ti = -i(amp side into the junction)/i(junction into gate)
alter @Vinj[acmag] = 0
alter @Iinj[acmag] = 1
ac dec 20 10 1g
let ti = i(Vside)/i(Vinj)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain = mag(loop)
let phase = 180/pi*cph(loop)
let dc_gain_db = 20*log10(gain[0])
echo "loop_dc_gain_db = $&dc_gain_db"

* First crossing of unity, interpolated in log frequency. A loop whose gain
* starts below one, or never falls through it, prints no margin.
let n = length(gain)
let k = 1
let found = 0
if gain[0] > 1 & real(loop[0]) > 0
  while k < n
    if found = 0
      if gain[k] <= 1
        let found = k
      end
    end
    let k = k + 1
  end
end
if found > 0
  let g1 = db(gain[found-1])
  let g2 = db(gain[found])
  let share = g1/(g1 - g2)
  let f1 = log10(real(frequency[found-1]))
  let f2 = log10(real(frequency[found]))
  let unity_gain_mhz = 10^(f1 + share*(f2 - f1))/1e6
  let phase_at = phase[found-1] + share*(phase[found] - phase[found-1])
  let phase_margin_deg = 180 + phase_at
  echo "unity_gain_mhz = $&unity_gain_mhz"
  echo "phase_margin_deg = $&phase_margin_deg"
end
.endc
.end
