* string: DAC string current, its source headroom, the replica V_ocm and the step gains
.include cells/vga_core.spice

* supply and reference
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Iref vdd iref 10u

* test mode, test path bias on a resistor
Vten ten 0 {vdd}
Vtenb tenb 0 0
Ritest itest vdd 100k

* source, 2 x 500 Ohm
Vsp sp 0 dc {vdd/2} ac 0.5
Vsn sn 0 dc {vdd/2} ac -0.5
Rsp sp inp 500
Rsn sn inn 500

* bridge line, moved from tap to tap through the mux's on resistance
Vbr vbr 0 0.9
Rbr vbr vbridge 1k

XCORE inp inn outp outn vbridge iref ten tenb istr_core vg0 itest vdd vss vga_core
Vsource istr_core istr 0
Xstring vg0 dac1 dac2 dac3 dac4 dac5 dac6 istr vss test_string unit_len=4.35u

* A copy of the bias block held at the core's string and sink voltages gives the
* source's saturation voltage and the sink's current, which the extracted core
* does not name.
Iref2 vdd iref2 10u
XBIAS2 iref2 vbp2 vbpo2 vcmi2 vcmm2 vcmo2 istr2 isink2 itest2 ten tenb vdd vss vga_bias
Eistr istr2 vss istr vss 1
Eisink isink2 vss xcore.rep_ocm vss 1
Ritest2 itest2 vdd 100k
Clp outp vss 100f
Cln outn vss 100f

.control
option method=gear reltol=1e-4
op

* source and sink
let vsd = v(vdd) - v(istr)
let vdss = @n.xbias2.xmpo.nsg13_lv_pmos[vdss]
let source_margin_mv = 1e3*(vsd - vdss - 0.05)
let source_ua = 1e6*i(Vsource)
let sink_ua = 1e6*@n.xbias2.xmnk.nsg13_lv_nmos[ids]
let source_error_pct = 100*(source_ua - sink_ua)/sink_ua
let source_vsd_mv = 1e3*vsd
echo "source_ua = $&source_ua"
echo "sink_ua = $&sink_ua"
echo "source_error_pct = $&source_error_pct"
echo "source_vsd_mv = $&source_vsd_mv"
echo "source_margin_mv = $&source_margin_mv"

* replica against the cells
let cells_cm = (v(xcore.o2p)+v(xcore.o2n)+v(xcore.o3p)+v(xcore.o3n)+v(xcore.o4p)+v(xcore.o4n)+v(xcore.o5p)+v(xcore.o5n))/8
let replica_vocm_offset_mv = 1e3*(v(xcore.rep_ocm) - cells_cm)
let replica_vocm_error_mv = abs(replica_vocm_offset_mv)
let vg0_v = v(vg0)
let dac_span_mv = 1e3*(v(istr) - v(vg0))
echo "replica_vocm_offset_mv = $&replica_vocm_offset_mv"
echo "replica_vocm_error_mv = $&replica_vocm_error_mv"
echo "vg0_v = $&vg0_v"
echo "dac_span_mv = $&dac_span_mv"

* gain at 1 MHz at each tap
let taps = vector(8)
let taps[0] = v(vg0)
let taps[1] = v(dac1)
let taps[2] = v(dac2)
let taps[3] = v(dac3)
let taps[4] = v(dac4)
let taps[5] = v(dac5)
let taps[6] = v(dac6)
let taps[7] = v(istr)
setplot const
let gains = vector(8)
let k = 0
while k < 8
  alter Vbr dc = op1.taps[const.k]
  ac lin 1 1meg 1meg
  let const.gains[const.k] = vdb(outp,outn)
  destroy $curplot
  setplot const
  let k = k + 1
end
let gain_step0_db = gains[0]
echo "gain_step0_db = $&gain_step0_db"
let gain_step1_db = gains[1]
echo "gain_step1_db = $&gain_step1_db"
let gain_step2_db = gains[2]
echo "gain_step2_db = $&gain_step2_db"
let gain_step3_db = gains[3]
echo "gain_step3_db = $&gain_step3_db"
let gain_step4_db = gains[4]
echo "gain_step4_db = $&gain_step4_db"
let gain_step5_db = gains[5]
echo "gain_step5_db = $&gain_step5_db"
let gain_step6_db = gains[6]
echo "gain_step6_db = $&gain_step6_db"
let gain_step7_db = gains[7]
echo "gain_step7_db = $&gain_step7_db"
let steps = gains[0,6] - gains[1,7]
let step_min_db = vecmin(steps)
let step_max_db = vecmax(steps)
let dac_span_db = gains[0] - gains[7]
echo "step_min_db = $&step_min_db"
echo "step_max_db = $&step_max_db"
echo "dac_span_db = $&dac_span_db"
.endc
.end
