Helvane whole circuit: test_en dropped mid-step with the clock stopped
.include cells/vga_core.spice
.include cells/test_path.spice
.include cells/helvane_vga.spice

* The clock stops after edge 306 (clock 100 of step 1, upper threshold
* selected), and test_en falls 1 us later. vctrl sits at 0.5 V, far below
* every corner's taps, so a bridge left on the DAC cannot pass unseen.
.param tclk=250n vctrl_idle=0.5

Vdd vdd 0 {vdd}
Iref vdd iref 10u

* Quiet input, 2 x 500 Ohm
Vcm cm 0 0.6
Rsp cm inp 500
Rsn cm inn 500

* Smooth clock with edges of about 4 ns, as in the whole-circuit bench, gated
* off in the low half of cycle 306
Bclk clk_src 0 V = {vdd}/2*(1+tanh(20*sin(2*pi*(time-0.5u)/tclk)))*(1+tanh((time-0.45u)/5n))/2
+ *(1-tanh((time-0.5u-305.75*tclk)/5n))/2
Vrst rst_src 0 PWL(0 0 1u 0 1.001u {vdd})
Vten ten_src 0 PWL(0 0 1.5u 0 1.501u {vdd} 78u {vdd} 78.001u 0)
Vstart start_src 0 PWL(0 0 3.1u 0 3.101u {vdd} 4.1u {vdd} 4.101u 0)
Rclk clk_src clk 50
Rrst rst_src rst_n 50
Rten ten_src test_en 50
Rstart start_src start 50
Vctrl vctrl 0 {vctrl_idle}

Xdut inp inn outp outn vctrl iref clk rst_n test_en start
+ word7 word6 word5 word4 word3 word2 word1 word0 done vdd 0 helvane_vga
Clp outp 0 100f
Cln outn 0 100f

.save v(xdut.vbridge) v(vctrl) i(Vdd)

.control
option klu
tran 10n 84u 0 100n
let idd = -i(Vdd)
let bridge_error = v(xdut.vbridge) - v(vctrl)
* The idle reference is taken before the clock starts, because the clock
* buffer's own current would otherwise hide a test path left on.
meas tran idle_before avg idd from=0.2u to=0.45u
meas tran during avg idd from=68u to=73u
meas tran after avg idd from=81u to=84u
meas tran bridge_during avg bridge_error from=68u to=73u
meas tran bridge_after avg bridge_error from=81u to=84u
* Tap settling: the bridge line at the end of a step's reset (clock 15)
* against its level late in the same step. Step 0 follows the warm-up, whose
* tap0 closing moves the line from vctrl, and step 1 moves it by one tap.
meas tran step0_reset_end find v(xdut.vbridge) at=15.75u
meas tran step0_late avg v(xdut.vbridge) from=40u to=51u
meas tran step1_reset_end find v(xdut.vbridge) at=55.75u
meas tran step1_late avg v(xdut.vbridge) from=72u to=76.5u
let step0_settle = abs(step0_reset_end - step0_late)
let step1_settle = abs(step1_reset_end - step1_late)
let tap_step_mv = (step1_late - step0_late)*1e3
let tap_settle_mv = 1e3*(step0_settle > step1_settle ? step0_settle : step1_settle)
let test_active_ua = (during - idle_before)*1e6
let test_current_ua = abs(after - idle_before)*1e6
let bridge_during_mv = bridge_during*1e3
let bridge_error_mv = abs(bridge_after)*1e3
echo "test_active_current_ua = $&test_active_ua"
echo "test_current_ua = $&test_current_ua"
echo "bridge_during_mv = $&bridge_during_mv"
echo "bridge_error_mv = $&bridge_error_mv"
echo "tap_step_mv = $&tap_step_mv"
echo "tap_settle_mv = $&tap_settle_mv"
.endc
.end
