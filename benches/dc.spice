Amris dc bench
.include $ROOT/benches/environment.spice
.include $ROOT/circuits/amris_bias.spice
.include $ROOT/circuits/amris_limit.spice
.include $ROOT/circuits/amris_core.spice
.include $ROOT/circuits/amris.spice

* supply ramp and reference
Vsupply supply 0 pwl(0 0 10u {vdd})
Xsupply supply vdda env_supply
Vreference refsource 0 {vref}
Xreference refsource vref 0 env_reference

* macro and its loads
Xdut vdda 0 vref rext i10 i1 amris
Vmr rext board 0
Xboard board 0 env_board
Vm10 i10 column10 0
Xcolumn10 column10 0 env_column10
Vm1 i1 column1 0
Xcolumn1 column1 0 env_column1

.option method=gear reltol=1e-4
.control
save vdda rext i(vsupply) i(vm10) i(vm1) i(vmr)
tran 50n 200u

* average the last 10 us
meas tran i10 avg i(vm10) from=190u to=200u
meas tran i1 avg i(vm1) from=190u to=200u
meas tran idd avg i(vsupply) from=190u to=200u
meas tran ires avg i(vmr) from=190u to=200u
meas tran vres avg v(rext) from=190u to=200u
let i10_ua = i10 * 1e6
let i1_ua = i1 * 1e6
let iq_ua = (-idd - i10 - i1) * 1e6
let idd_ua = -idd * 1e6
let ires_ua = ires * 1e6
let rext_kohm = vres / ires / 1e3
echo "i10_ua = $&i10_ua"
echo "i1_ua = $&i1_ua"
echo "iq_ua = $&iq_ua"
echo "idd_ua = $&idd_ua"
echo "ires_ua = $&ires_ua"
echo "rext_kohm = $&rext_kohm"
.endc
.end
