* Model blocks at one corner, with the controlled cell and its bridge, C1, C6 and the bias

* supply and reference
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Iref vdd iref 10u
Rref vdd iref 100meg

* bias, test mode idle
Vten ten 0 0
Vtenb tenb 0 {vdd}
XBIAS iref vbp vbp_out vcm_in vcm_mid vcm_out istr isink itest ten tenb vdd vss vga_bias
Rstr istr vss 1meg
Rsink vdd isink 1meg
Rtest vdd itest 1meg

* input common modes, buffered so the fixtures do not load the references
Ein ref_in 0 vcm_in 0 1
Emid ref_mid 0 vcm_mid 0 1
Eout ref_out 0 vcm_out 0 1

* controlled cell, gain and input admittance
Vbridge vbridge 0 0
Vcp ctrl_inp ref_mid dc 0 ac 0.5
Vcn ctrl_inn ref_mid dc 0 ac -0.5
XCTLG ctrl_inp ctrl_inn ctrl_gain_p ctrl_gain_n vbridge iref vbp vdd vss vga_cell_ctrl

* controlled cell, output admittance with the bridge across it
XCTLY ref_mid ref_mid ctrl_out_p ctrl_out_n vbridge iref vbp vdd vss vga_cell_ctrl
Icp vss ctrl_out_p dc 0 ac 0.5
Icn vss ctrl_out_n dc 0 ac -0.5

* C1, gain and admittances
Vip in_inp ref_in dc 0 ac 0.5
Vin in_inn ref_in dc 0 ac -0.5
XING in_inp in_inn in_gain_p in_gain_n iref vdd vss vga_cell_in
XINY ref_in ref_in in_out_p in_out_n iref vdd vss vga_cell_in
Iip vss in_out_p dc 0 ac 0.5
Iin vss in_out_n dc 0 ac -0.5

* C6, gain and admittances
Vop out_inp ref_out dc 0 ac 0.5
Von out_inn ref_out dc 0 ac -0.5
XOUTG out_inp out_inn out_gain_p out_gain_n iref vbp_out vdd vss vga_cell_out
XOUTY ref_out ref_out out_out_p out_out_n iref vbp_out vdd vss vga_cell_out
Iop vss out_out_p dc 0 ac 0.5
Ion vss out_out_n dc 0 ac -0.5

* C6 large-signal transfer, 100 fF loads
Vdiff diff 0 0
Elp limit_inp ref_out diff 0 0.5
Eln limit_inn ref_out diff 0 -0.5
XOUTL limit_inp limit_inn limit_p limit_n iref vbp_out vdd vss vga_cell_out
Clp limit_p vss 100f
Cln limit_n vss 100f

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
let omega = 2*pi*1e6

* The halves of each admittance fixture carry 0.5 A and -0.5 A, so the
* half-circuit admittance is 1/(v(p) - v(n)), and each input source has 0.5 V.
setplot const
let b_diode_g = 0
let b_ctrl_vocm = 0
let b_in_vocm = 0
let b_out_vocm = 0
let b_supply = 0
op
let const.b_diode_g = @n.xctly.xmd1.nsg13_lv_pmos[gm] + @n.xctly.xmd1.nsg13_lv_pmos[gds]
let const.b_ctrl_vocm = (v(ctrl_out_p) + v(ctrl_out_n))/2
let const.b_in_vocm = (v(in_out_p) + v(in_out_n))/2
let const.b_out_vocm = (v(out_out_p) + v(out_out_n))/2
let const.b_supply = v(vdd)
destroy $curplot
setplot const

* fixed cells at 1 MHz, bridge off
ac lin 1 1meg 1meg
let y = 1/(v(in_out_p) - v(in_out_n))
let a = v(in_gain_p) - v(in_gain_n)
let in_gm = mag(a*y)
let in_g = real(y)
let in_c = imag(y)/const.omega
let in_cin = imag(-2*i(vip))/const.omega
let y = 1/(v(out_out_p) - v(out_out_n))
let a = v(out_gain_p) - v(out_gain_n)
let out_gm = mag(a*y)
let out_g = real(y)
let out_c = imag(y)/const.omega
let out_cin = imag(-2*i(vop))/const.omega
let point = vector(1)
setscale point
let ctrl_gm_d = const.b_diode_g
let ctrl_vocm = const.b_ctrl_vocm
let in_vocm = const.b_in_vocm
let out_vocm = const.b_out_vocm
wrdata block_fixed.txt ctrl_gm_d ctrl_vocm in_vocm out_vocm in_gm in_g in_c in_cin out_gm out_g out_c out_cin
destroy $curplot
setplot const

* bridge sweep, off and then 0.5 V to vdd in 2.5 mV steps
let count = floor((b_supply - 0.5)/2.5m) + 2
let b_vgate = vector(count)
let b_gm = vector(count)
let b_g = vector(count)
let b_c = vector(count)
let b_cin = vector(count)
let b_gain = vector(count)
let k = 1
while k < count
  let b_vgate[k] = 0.5 + 2.5m*(k - 1)
  let k = k + 1
end
let k = 0
while k < count
  alter Vbridge dc = b_vgate[k]
  ac lin 1 1meg 1meg
  let y = 1/(v(ctrl_out_p) - v(ctrl_out_n))
  let a = v(ctrl_gain_p) - v(ctrl_gain_n)
  let const.b_gm[const.k] = mag(a*y)
  let const.b_g[const.k] = real(y)
  let const.b_c[const.k] = imag(y)/const.omega
  let const.b_cin[const.k] = imag(-2*i(vcp))/const.omega
  let const.b_gain[const.k] = mag(a)
  destroy $curplot
  setplot const
  let k = k + 1
end
alter Vbridge dc = 0

setplot new
let vgate = const.b_vgate
let ctrl_gm = const.b_gm
let ctrl_g = const.b_g
let ctrl_c = const.b_c
let ctrl_cin = const.b_cin
let ctrl_gain = const.b_gain
setscale vgate
wrdata block_bridge.txt ctrl_gm ctrl_g ctrl_c ctrl_cin ctrl_gain
destroy $curplot
setplot const

* C6 transfer for the output limit
dc Vdiff -0.4 0.4 0.005
let vdiff = v(diff)
let limit_out = v(limit_p) - v(limit_n)
setscale vdiff
wrdata block_limit.txt limit_out
.endc
.end
