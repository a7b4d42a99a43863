* amris_bias testbench

* supply behind 1 Ohm
* caseb = 0 ramps it from 0 in 10 us, caseb = 1 holds it at vdd from t = 0
.param caseb=0
vsup sup 0 pwl(0 {vdd*caseb} 10u {vdd})
rsup sup vdda 1

x1 vdda 0 vbn vbnc vbp vbpc vbpo amris_bias

* gate loads
* OTA tail 0.3p, OTA cascode mirror 0.5p, folding sources 1p, folding cascodes 0.5p, output cascodes 2p
cbn vbn 0 0.3p
cbnc vbnc 0 0.5p
cbp vbp 0 1p
cbpc vbpc 0 0.5p
cbpo vbpo 0 2p

* zero-current start for case b
* Gate lines start at their zero-current values. The nodes between stacked PMOS also start at vdd,
* because uic with those nodes at 0 V stops with a too small timestep at typical 3.6 V.
* su and the inner node of its hold capacitor start at 1.2 V, the level that the pull-down chain
* leaves at -40 C, because uic with them at 0.3 V or 0.5 V stops on the time step at typical and
* at ff, -40 C, 3.6 V.
.ic v(vdda)={vdd*caseb} v(x1.ng)=0 v(x1.pg)={vdd*caseb} v(vbn)=0 v(vbnc)=0
+ v(vbp)={vdd*caseb} v(vbpc)={vdd*caseb} v(vbpo)={vdd*caseb}
+ v(x1.pa)={vdd*caseb} v(x1.pb)={vdd*caseb} v(x1.p6)={vdd*caseb} v(x1.sus)={vdd*caseb}
+ v(x1.su)={1.2*caseb} v(x1.xcsu.1)={1.2*caseb}

.option method=gear reltol=1e-4

.control
* branch current is the drain current of the core diode xmn1
save v(vdda) v(vbn) v(vbnc) v(vbp) v(vbpc) v(vbpo) i(vsup)
save @n.x1.xmn1.nsg13_hv_nmos[ids] @n.x1.xmsu1.nsg13_hv_nmos[ids] @n.x1.xmsuk1.nsg13_hv_pmos[ids] @n.x1.xmsuk2.nsg13_hv_pmos[ids]

* run case a, supply ramp
echo "running case a, supply ramp"
tran 10n 60u uic
let ibias = @n.x1.xmn1.nsg13_hv_nmos[ids]
let ibias_ua = ibias[length(ibias) - 1] * 1e6
echo "ibias_ua = $&ibias_ua"

* run case b, settled supply and released gate lines
* reset drops the save list, so it is given again
echo "running case b, settled supply"
alterparam caseb=1
reset
save v(vdda) v(vbn) v(vbnc) v(vbp) v(vbpc) v(vbpo) i(vsup)
save @n.x1.xmn1.nsg13_hv_nmos[ids] @n.x1.xmsu1.nsg13_hv_nmos[ids] @n.x1.xmsuk1.nsg13_hv_pmos[ids] @n.x1.xmsuk2.nsg13_hv_pmos[ids]
tran 10n 60u uic

* read the end values
let ibias = @n.x1.xmn1.nsg13_hv_nmos[ids]
let last = length(ibias) - 1
let ibias_zero_ua = ibias[last] * 1e6
let ipull = @n.x1.xmsu1.nsg13_hv_nmos[ids]
let ikick1 = @n.x1.xmsuk1.nsg13_hv_pmos[ids]
let ikick2 = @n.x1.xmsuk2.nsg13_hv_pmos[ids]
let istartup_ua = (abs(ipull[last]) + abs(ikick1[last]) + abs(ikick2[last])) * 1e6
let isup = i(vsup)
let idd_ua = -isup[last] * 1e6
let vdd_end = v(vdda)
let vbn_end = v(vbn)
let vbnc_end = v(vbnc)
let vbp_end = v(vbp)
let vbpc_end = v(vbpc)
let vbpo_end = v(vbpo)
let vbn_v = vbn_end[last]
let vbnc_v = vbnc_end[last]
let vbp_drop_v = vdd_end[last] - vbp_end[last]
let vbpc_drop_v = vdd_end[last] - vbpc_end[last]
let vbpo_drop_v = vdd_end[last] - vbpo_end[last]

* settling is the last time outside 1% of the end value
let outside = abs(ibias / ibias[last] - 1) gt 0.01
let settle_bias_us = vecmax(time * outside) * 1e6

echo "ibias_zero_ua = $&ibias_zero_ua"
echo "istartup_ua = $&istartup_ua"
echo "idd_ua = $&idd_ua"
echo "vbn_v = $&vbn_v"
echo "vbnc_v = $&vbnc_v"
echo "vbp_drop_v = $&vbp_drop_v"
echo "vbpc_drop_v = $&vbpc_drop_v"
echo "vbpo_drop_v = $&vbpo_drop_v"
echo "settle_bias_us = $&settle_bias_us"
.endc

.end
