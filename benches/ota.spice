OTA block bench

* The OTA stays on its schematic here, because the drawn core holds it inside amris_core.
.include $ROOT/circuits/amris_bias.spice
.include $ROOT/circuits/amris_ota.spice

* supplies
* The bias block has its own supply, so Vdda carries the OTA current alone.
Vdda vdda 0 {vdd}
Vddr vddr 0 {vdd}

* gate-bank level, one output unit at its 0.5 uA
XUa ngate_1 ngate vddr vddr sg13_hv_pmos w=3u l=7u
XUb ngate ngate ngate_1 vddr sg13_hv_pmos w=3u l=7u
Iunit ngate 0 0.5u

* bias block
Xbias vddr 0 vbn vbnc vbp vbpc vbpo amris_bias
Cvbpo vbpo 0 1p

* inputs
* The sweep source sits between inn and inp, so its small steps keep their precision.
Vinn inn 0 {vref}
Vdiff inp inn 0

* device under test
X1 vdda 0 inp inn out fold vbn vbnc vbp vbpc amris_ota

* loads
Cgate out 0 6p
Ccomp fold nres 5p
Vres nres 0 {vref}

.option method=gear reltol=1e-6 vntol=1e-10 abstol=1e-16 gmin=1e-15

.control
* find the gate-bank crossing coarsely
dc vdiff -30m 30m 20u
let vd = v(inp) - v(inn)
meas dc vcoarse find vd when v(out)=v(ngate)

* estimate the gain around it
let start = vcoarse - 25u
let stop = vcoarse + 25u
dc vdiff $&start $&stop 40n
let vd = v(inp) - v(inn)
let gain = deriv(v(out))
meas dc gain_guess find gain when v(out)=v(ngate)
meas dc vmid find vd when v(out)=v(ngate)

* sweep finely, from the lower rail to past the top of the range
* The window scales with the gain, so every step moves out by a few mV at most.
let start = vmid - 3 / gain_guess
let stop = vmid + 6 / gain_guess
let step = 9 / gain_guess / 6000
dc vdiff $&start $&stop $&step
let vd = v(inp) - v(inn)
let gain = deriv(v(out))
meas dc vcross find vd when v(out)=v(ngate)
meas dc gain_lin find gain when v(out)=v(ngate)
let half = vecmax(gain) / 2
meas dc vtop find v(out) when gain=$&half fall=last

* keep the sweep figures as variables, since every analysis opens a new plot
let gain_db = db(gain_lin)
let offset_mv = vcross * 1e3
let out_headroom_v = vtop - v(ngate)[0]
let gate_drop_v = v(vdda)[0] - v(ngate)[0]
set gate_drop_v = $&gate_drop_v
set gain_db = $&gain_db
set offset_mv = $&offset_mv
set out_headroom_v = $&out_headroom_v
set vcross = $&vcross

* operating point at the crossing
* gm1_eff is gm / (1 + (gm + gmb) R) of the inp device, with R from its source resistor drop.
alter vdiff $vcross
op
let tail_v = v(x1.tail)
let iq_ua = -i(vdda) * 1e6
let gm_cascode_us = @n.x1.xmpcas2.nsg13_hv_pmos[gm] * 1e6
let gm_pair = @n.x1.xmin1.nsg13_hv_nmos[gm]
let gmb_pair = @n.x1.xmin1.nsg13_hv_nmos[gmb]
let r_deg = (v(x1.sinp) - v(x1.tail)) / @n.x1.xmin1.nsg13_hv_nmos[ids]
let gm1_eff_us = gm_pair / (1 + (gm_pair + gmb_pair) * r_deg) * 1e6
let gm_ratio = gm_cascode_us / gm1_eff_us
let ibias_ua = @n.xbias.xmn1.nsg13_hv_nmos[ids] * 1e6
let fold_margin_v = v(vdda) - v(fold) - @n.x1.xmfold2.nsg13_hv_pmos[vdss]

echo "gain_db = $gain_db"
echo "offset_mv = $offset_mv"
echo "gm_ratio = $&gm_ratio"
echo "gm1_eff_us = $&gm1_eff_us"
echo "gm_cascode_us = $&gm_cascode_us"
echo "out_headroom_v = $out_headroom_v"
echo "gate_drop_v = $gate_drop_v"
echo "tail_v = $&tail_v"
echo "fold_margin_v = $&fold_margin_v"
echo "iq_ua = $&iq_ua"
echo "ibias_ua = $&ibias_ua"
set wr_singlescale
set wr_vecnames
wrdata op.txt ibias_ua
.endc
.end
