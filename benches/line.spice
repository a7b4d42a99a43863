Amris line bench
.include $ROOT/benches/environment.spice
.include $ROOT/circuits/amris_core.spice
.include $ROOT/circuits/amris.spice

* supply at 2.7 V, then 3.6 V
Vsupply supply 0 pwl(0 0 10u 2.7 150u 2.7 160u 3.6)
Xsupply supply vdda env_supply
Vreference refsource 0 {vref}
Xreference refsource vref 0 env_reference

* macro and its loads
Xdut vdda 0 vref rext i10 i1 amris
Xboard rext 0 env_board
Vm10 i10 column10 0
Xcolumn10 column10 0 env_column10
Vm1 i1 column1 0
Xcolumn1 column1 0 env_column1

.option method=gear reltol=1e-4
.control
save vdda i(vm10) i(vm1)
tran 100n 300u

* settled currents at each supply
meas tran i10_low avg i(vm10) from=140u to=150u
meas tran i1_low avg i(vm1) from=140u to=150u
meas tran i10_high avg i(vm10) from=290u to=300u
meas tran i1_high avg i(vm1) from=290u to=300u
let i10_line_pct = abs(i10_high - i10_low) / i10_low * 100
let i1_line_pct = abs(i1_high - i1_low) / i1_low * 100
let i10_low_ua = i10_low * 1e6
let i10_high_ua = i10_high * 1e6
echo "i10_line_pct = $&i10_line_pct"
echo "i1_line_pct = $&i1_line_pct"
echo "i10_low_ua = $&i10_low_ua"
echo "i10_high_ua = $&i10_high_ua"
.endc
.end
