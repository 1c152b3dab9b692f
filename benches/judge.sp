Helvane test path judge: 17 sequencer steps against the window edges
.include cells/test_path.spice

* bench settings
* Stand-ins for the core: istr, itest and vg0 are ideal, and the tone reaches
* outp and outn through C6's output impedance.
.param istr_ua=1.7 vg0_v=0.987 rout=20k vocm_out=0.86 offset_v=17m
.param tone_hz=1e6 clock=250n step=40u t0=1u
.param case_count=17 t_end={t0 + case_count*step + 30u}

* supplies
Vdd vdd 0 {vdd}
Vpath vdd vdd_path 0

* core stand-ins, on with ten
Istr vdd istr PWL(0 0 {t0} 0 {t0+100n} {istr_ua*1u} {t0+case_count*step} {istr_ua*1u} {t0+case_count*step+100n} 0)
Iit itest 0 PWL(0 0 {t0} 0 {t0+100n} 10u {t0+case_count*step} 10u {t0+case_count*step+100n} 0)
Vvg0 vg0 0 {vg0_v}
Vvctrl vctrl_s 0 0
Rvctrl vctrl_s vctrl 1k
Cbridge vbridge 0 1p

* sequencer lines, 1 ns edges through 200 Ohm
Vten ten_s 0 PWL(0 0 {t0} 0 {t0+1n} {vdd} {t0+case_count*step} {vdd} {t0+case_count*step+1n} 0)
Vtenb tenb_s 0 PWL(0 {vdd} {t0} {vdd} {t0+1n} 0 {t0+case_count*step} 0 {t0+case_count*step+1n} {vdd})
Vrst rst_s 0 PULSE(0 {vdd} {t0+0.2n} 1n 1n {16*clock-1n} {step})
Vthsel thsel_s 0 PULSE(0 {vdd} {t0+81*clock+0.2n} 1n 1n {64*clock-1n} {step})
Vstrobe1 strobe_a 0 PULSE(0 {vdd} {t0+80*clock+0.2n} 1n 1n {clock-1n} {step})
Vstrobe2 strobe_s strobe_a PULSE(0 {vdd} {t0+144*clock+0.2n} 1n 1n {clock-1n} {step})
Vtap0 tap0_s 0 PULSE(0 {vdd} {t0+0*step} 1n 1n {step-1n} {8*step})
Vtap1 tap1_s 0 PULSE(0 {vdd} {t0+1*step} 1n 1n {step-1n} {8*step})
Vtap2 tap2_s 0 PULSE(0 {vdd} {t0+2*step} 1n 1n {step-1n} {8*step})
Vtap3 tap3_s 0 PULSE(0 {vdd} {t0+3*step} 1n 1n {step-1n} {8*step})
Vtap4 tap4_s 0 PULSE(0 {vdd} {t0+4*step} 1n 1n {step-1n} {8*step})
Vtap5 tap5_s 0 PULSE(0 {vdd} {t0+5*step} 1n 1n {step-1n} {8*step})
Vtap6 tap6_s 0 PULSE(0 {vdd} {t0+6*step} 1n 1n {step-1n} {8*step})
Vtap7 tap7_s 0 PULSE(0 {vdd} {t0+7*step} 1n 1n {step-1n} {8*step})
Rten ten_s ten 200
Rtenb tenb_s tenb 200
Rrst rst_s rst 200
Rthsel thsel_s thsel 200
Rstrobe strobe_s strobe 200
Rtap0 tap0_s tap0 200
Rtap1 tap1_s tap1 200
Rtap2 tap2_s tap2 200
Rtap3 tap3_s tap3 200
Rtap4 tap4_s tap4 200
Rtap5 tap5_s tap5 200
Rtap6 tap6_s tap6 200
Rtap7 tap7_s tap7 200

* tone cases
* Case n = 4*level + phase index: levels of 95.2, 134.4, 190.5 and 269.0 mVpp
* differential at phases 0, 90, 180 and 270 degrees to the fall of rst, then
* 95.2 mVpp with a 17 mV differential offset. Level and phase change at the
* start of each step, while rst is high.
.param tw={6.283185307*tone_hz}
.func ncase(t) {max(0, min(case_count-1, floor((t-t0)/step)))}
.func level(n) {n < 4 ? 95.2m : n < 8 ? 134.4m : n < 12 ? 190.5m : n < 16 ? 269.0m : 95.2m}
.func phase(n) {(n - 4*floor(n/4))*1.570796327}
.func offset(n) {n > 15.5 ? offset_v : 0}
Btonep tonep 0 V={vocm_out + offset(ncase(time))/2 + level(ncase(time))/4*sin(tw*(time-t0) + phase(ncase(time)))}
Btonen tonen 0 V={vocm_out - offset(ncase(time))/2 - level(ncase(time))/4*sin(tw*(time-t0) + phase(ncase(time)))}
Routp tonep outp {rout}
Routn tonen outn {rout}
Coutp outp 0 100f
Coutn outn 0 100f

Xdut outp outn vctrl vbridge istr vg0 itest tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ thsel rst strobe ten tenb cmp vdd_path 0 test_path

.options method=gear reltol=1e-4
.tran 2n {t_end} 0 20n
.save v(cmp) i(Vpath) i(Vvctrl)
.control
run
set wr_singlescale
set wr_vecnames
wrdata judge.dat v(cmp) i(Vpath) i(Vvctrl)
.endc
.end
