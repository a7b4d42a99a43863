Amris model block bench: gate bank and mirrors
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/environment.spice

* supply and reference
Vdda vdda 0 {vdd}
Vref vref 0 {vref}

* bias and core, with the gate bank driven from outside
* The OTA stays balanced at fb = vref, and Vgate takes its small output current.
Xbias vdda 0 vbn vbnc vbp vbpc vbpo amris_bias
Xcore vdda 0 vref fb res i10 i1 bank vbn vbnc vbp vbpc vbpo amris_core
Vfb fb vref 0
Vgate bank 0 {vdd - 1}

* reference drain at vref, both outputs on one swept source
Vres res 0 {vref}
Vout out 0 {vref}
Vm10 i10 out 0
Vm1 i1 out 0

* target current, vref over the board resistor at temperature
Vtarget target 0 {vref}
Vmt target board 0
Xboard board 0 env_board

.option reltol=1e-6 vntol=1e-10

.control
* find the gate level of the target current coarsely
op
let low = v(vdda) - 1.6
let high = v(vdda) - 0.5
dc vgate $&low $&high 5m
let excess = i(vres) - i(vmt)
meas dc vcoarse find v(bank) when excess=0

* then finely, with the bank's transconductance and both ratios at every drain on vref
* At typical, 20 uV steps read the gate level and gm of 2 uV steps to seven digits, in half the time.
let low = vcoarse - 6m
let high = vcoarse + 6m
dc vgate $&low $&high 20u
let excess = i(vres) - i(vmt)
let gm = -deriv(i(vres)) * 1e6
let ratio10 = (i(vm10) / i(vres) - 1) * 1e6
let ratio1 = (10 * i(vm1) / i(vres) - 1) * 1e6
meas dc gate find v(bank) when excess=0
meas dc gm_bank find gm when excess=0
meas dc ratio10_ppm find ratio10 when excess=0
meas dc ratio1_ppm find ratio1 when excess=0
let mirror_gate_v = gate
let mirror_gm_bank_us = gm_bank
let mirror_ratio10_ppm = ratio10_ppm
let mirror_ratio1_ppm = ratio1_ppm
let mirror_target_ua = i(vmt)[0] * 1e6
print mirror_gate_v mirror_gm_bank_us mirror_ratio10_ppm mirror_ratio1_ppm mirror_target_ua

* check the bias with the reference at its target
alter vgate $&gate
op
let mirror_ibias_ua = @n.xbias.xmn1.nsg13_hv_nmos[ids] * 1e6
print mirror_ibias_ua

* output characteristics
set wr_singlescale
set wr_vecnames
let high = v(vdda) - 0.5
dc vout 0.2 $&high 5m
wrdata mirror_out.txt i(vm10) i(vm1) i(vres)
.endc
.end
