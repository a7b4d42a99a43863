Amris model block bench: limiter threshold
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply and reference
Vdda vdda 0 {vdd}
Vref vref 0 {vref}

* bias, core and limiter, with the gate bank driven from outside
* Vgate also takes the OTA's output current and whatever the limiter sources into the bank.
Xbias vdda 0 vbn vbnc vbp vbpc vbpo amris_bias
Xcore vdda 0 vref fb res i10 i1 bank vbn vbnc vbp vbpc vbpo amris_core
Xlim vdda 0 bank vbn vref amris_limit
Vfb fb vref 0
Vgate bank 0 {vdd - 1}

* every drain at vref, as in the mirror deck
Vres res 0 {vref}
Vm10 i10 0 {vref}
Vm1 i1 0 {vref}

* Tighter tolerances make the fine sweep fall back to gmin and source stepping at most points
* where lim turns, for no change in the threshold's seven digits.
.option reltol=1e-5 vntol=1e-9

.control
* lower the gate bank from regulation until lim passes halfway from its held level to vdda
* The sweep runs downward so that the first crossing is the one nearest regulation. lim is held
* about 1 V under vdda until the replica wins, so mid-supply would never be crossed.
op
let high = v(vdda) - 0.7
let low = v(vdda) - 1.9
dc vgate $&high $&low -4m
let lim = v(xlim.lim)
let supply = v(vdda)
let level = (lim[0] + supply[0]) / 2
set level = "$&level"
let excess = v(xlim.lim) - $level
meas dc vcoarse find v(bank) when excess=0

* find the crossing finely, then I10 there
* lim turns over a few millivolts of the gate bank, and I10 moves 0.5% per millivolt there.
* The coarse sweep can land a point off its curve where lim jumps, which moved its crossing
* 5 mV from the true one, so the fine sweep spans 10 mV either side.
let high = vcoarse + 10m
let low = vcoarse - 10m
dc vgate $&high $&low -50u
let excess = v(xlim.lim) - $level
let i10 = i(vm10) * 1e6
meas dc gate find v(bank) when excess=0
meas dc threshold find i10 when excess=0
let limit_gate_v = gate
let limit_threshold_ua = threshold
print limit_threshold_ua limit_gate_v
.endc
.end
