Amris output compliance bench
.include $ROOT/benches/environment.spice
.include $ROOT/circuits/amris_core.spice
.include $ROOT/circuits/amris.spice

* supply ramp and reference
Vsupply supply 0 pwl(0 0 10u {vdd})
Xsupply supply vdda env_supply
Vreference refsource 0 {vref}
Xreference refsource vref 0 env_reference

* macro with both outputs held 0.75 V below vdda
Xdut vdda 0 vref rext i10 i1 amris
Xboard rext 0 env_board
Vhold10 vdda i10 0.75
Vhold1 vdda i1 0.75

.option method=gear reltol=1e-4
.control
save vdda i(vhold10) i(vhold1)
tran 100n 200u

* average the last 10 us
meas tran i10 avg i(vhold10) from=190u to=200u
meas tran i1 avg i(vhold1) from=190u to=200u
let i10_held_ua = -i10 * 1e6
let i1_held_ua = -i1 * 1e6
echo "i10_held_ua = $&i10_held_ua"
echo "i1_held_ua = $&i1_held_ua"
.endc
.end
