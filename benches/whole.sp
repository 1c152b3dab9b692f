Helvane whole circuit: eight test steps with the sequencer in d_cosim
.include cells/vga_core.spice
.include cells/test_path.spice
.include cells/helvane_vga.spice
.include tests/cases/whole_tones.inc

* The warm-up starts on the third rising clock edge after start (3.75 us) and
* lasts 32 clocks, so step 0 starts at 11.75 us, and every step lasts 160 clocks.
.param tclk=250n tstep=40u tfirst=11.75u
.param ftone=1meg vcm_src=0.6 vctrl_idle=0.9

* Supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u

* Tester tone, 2 x 500 Ohm, its own level and phase in each step
Btone tone 0 V = {tone0/2}*(u(time-tfirst)-u(time-tfirst-tstep))*sin(2*pi*ftone*(time-tfirst))
+ + {tone1/2}*(u(time-tfirst-tstep)-u(time-tfirst-2*tstep))*sin(2*pi*ftone*(time-tfirst)+pi/2)
+ + {tone2/2}*(u(time-tfirst-2*tstep)-u(time-tfirst-3*tstep))*sin(2*pi*ftone*(time-tfirst)+pi)
+ + {tone3/2}*(u(time-tfirst-3*tstep)-u(time-tfirst-4*tstep))*sin(2*pi*ftone*(time-tfirst)+1.5*pi)
+ + {tone4/2}*(u(time-tfirst-4*tstep)-u(time-tfirst-5*tstep))*sin(2*pi*ftone*(time-tfirst))
+ + {tone5/2}*(u(time-tfirst-5*tstep)-u(time-tfirst-6*tstep))*sin(2*pi*ftone*(time-tfirst)+pi/2)
+ + {tone6/2}*(u(time-tfirst-6*tstep)-u(time-tfirst-7*tstep))*sin(2*pi*ftone*(time-tfirst)+pi)
+ + {tone7/2}*(u(time-tfirst-7*tstep)-u(time-tfirst-8*tstep))*sin(2*pi*ftone*(time-tfirst)+1.5*pi)
Vcm cm 0 {vcm_src}
Ep srcp cm tone 0 0.5
En srcn cm tone 0 -0.5
Rsp srcp inp 500
Rsn srcn inn 500

* Tester control lines through 50 Ohm. The clock rises first at 0.5 us, with
* edges of about 4 ns, from a smooth source: a PULSE sets four breakpoints a
* cycle, each of which restarts the time step, and they cost two thirds of the run.
Bclk clk_src 0 V = {vdd}/2*(1+tanh(20*sin(2*pi*(time-0.5u)/tclk)))*(1+tanh((time-0.45u)/5n))/2
Vrst rst_src 0 PWL(0 0 1u 0 1.001u {vdd})
Vten ten_src 0 PWL(0 0 1.5u 0 1.501u {vdd})
Vstart start_src 0 PWL(0 0 3.1u 0 3.101u {vdd} 4.1u {vdd} 4.101u 0)
Rclk clk_src clk 50
Rrst rst_src rst_n 50
Rten ten_src test_en 50
Rstart start_src start 50
Vctrl vctrl 0 {vctrl_idle}

* Device under test and its loads
Xdut inp inn outp outn vctrl iref clk rst_n test_en start
+ word7 word6 word5 word4 word3 word2 word1 word0 done vdd 0 helvane_vga
Clp outp 0 100f
Cln outn 0 100f
Cword7 word7 0 50f
Cword6 word6 0 50f
Cword5 word5 0 50f
Cword4 word4 0 50f
Cword3 word3 0 50f
Cword2 word2 0 50f
Cword1 word1 0 50f
Cword0 word0 0 50f
Cdone done 0 50f

.save v(outp) v(outn) v(inp) v(inn) v(xdut.rst) v(xdut.strobe) v(done)
+ v(word7) v(word6) v(word5) v(word4) v(word3) v(word2) v(word1) v(word0)
+ v(xdut.xcore.rep_ocm) v(xdut.xcore.o2p) v(xdut.xcore.o2n) v(xdut.xcore.o3p) v(xdut.xcore.o3n)
+ v(xdut.xcore.o4p) v(xdut.xcore.o4n) v(xdut.xcore.o5p) v(xdut.xcore.o5n)

.control
* With a 50 ns step limit the levels read up to 0.07 dB low, from the linear
* interpolation in the Fourier sum, on input and output alike.
* KLU takes about a sixth less CPU than the default sparse solver on the
* extracted core, with the same step gains to 0.001 dB.
option klu
tran 10n 333.75u 0 50n
* Where the run's time goes: time points, iterations, load and solve
rusage all

* Replica against the cells in step 0, once the string has charged the
* bridge line (about 3.8 us after the enable)
let cells_cm = (v(xdut.xcore.o2p)+v(xdut.xcore.o2n)+v(xdut.xcore.o3p)+v(xdut.xcore.o3n)+v(xdut.xcore.o4p)+v(xdut.xcore.o4n)+v(xdut.xcore.o5p)+v(xdut.xcore.o5n))/8
let replica_diff = v(xdut.xcore.rep_ocm) - cells_cm
meas tran replica_error avg replica_diff from=14u to=24u
let replica_mv = replica_error*1e3
let replica_abs_mv = abs(replica_mv)
echo "replica_vocm_offset_mv = $&replica_mv"
echo "replica_vocm_error_mv = $&replica_abs_mv"

* Waveforms for the post script
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let rst = v(xdut.rst)
let strobe = v(xdut.strobe)
let done = v(done)
let word0 = v(word0)
let word1 = v(word1)
let word2 = v(word2)
let word3 = v(word3)
let word4 = v(word4)
let word5 = v(word5)
let word6 = v(word6)
let word7 = v(word7)
set wr_singlescale
set wr_vecnames
wrdata whole.dat vout vin rst strobe done word0 word1 word2 word3 word4 word5 word6 word7
.endc
.end
