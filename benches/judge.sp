Helvane test path judge: tone levels at the window edges on the real core
.include cells/vga_core.spice
.include cells/test_path.spice

* Run by benches/judge_bench.py, which writes judge_steps.inc with the
* sequencer lines, the tone's amplitude and phase lines and the control
* section of each run.

* supplies
Vdd vdd 0 {vdd}
Vpath vdd vdd_path 0
Iref vdd iref 10u

* core input, quiet, through the tester's 2 x 500 Ohm
Vcm cm 0 0.6
Rsp cm inp 500
Rsn cm inn 500

* vctrl pin through 1 kOhm
Vvctrl vctrl_s 0 0
Rvctrl vctrl_s vctrl 1k

Xcore inp inn outp outn vbridge iref ten tenb istr vg0 itest vdd 0 vga_core
Xdut outp outn vctrl vbridge istr vg0 itest tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ thsel rst strobe chop ten tenb cmp vdd_path 0 test_path

* next stage and the routes of the top level
Coutp outp 0 100f
Coutn outn 0 100f
Cwire_vbridge vbridge 0 30f
Cwire_istr istr 0 20f
Cwire_vg0 vg0 0 20f
Cwire_itest itest 0 20f

* tone and C6 offset as differential currents into C6's outputs
* amp is the differential peak in volts and offset the differential DC, both
* divided by the output impedance that the control section measures first.
Vtone_scale tone_scale 0 0
Voffset_scale offset_scale 0 0
Btonep 0 outp I = v(tone_scale)*v(amp)*sin(6.283185307e6*(time - v(tref)) + v(phase)) + v(offset_scale)*v(offset)
Btonen outn 0 I = v(tone_scale)*v(amp)*sin(6.283185307e6*(time - v(tref)) + v(phase)) + v(offset_scale)*v(offset)
Iacp 0 outp dc 0 ac 1
Iacn outn 0 dc 0 ac 1

.include judge_steps.inc

* Trapezoidal rule, reltol 1e-4. At tt the eight flip estimates of the bits
* run lie within 0.017 dB of a converged run (reltol 1e-5, 25 ns largest step,
* default trtol), where those of gear at the same reltol lay up to 0.035 dB
* off, and gear and the trapezoidal rule agree within 0.003 dB when tight
* (judge bench at tt outside CI, on d24f68b with each setting in turn). In CI
* on 5bc6ed4 the judge's runs took about a sixth less CPU than under gear at
* like machine speed (design failures, "Judge run past its time-out").
.options reltol=1e-4
.end
