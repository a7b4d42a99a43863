Amris sampled shorted-pin bench
.include $ROOT/benches/environment.spice
.include $ROOT/circuits/amris_core.spice
.include $ROOT/circuits/amris.spice

* supply and reference
Vsupply supply 0 pwl(0 0 10u {vdd})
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

* 1 Ohm across the pin 10 us after the ramp
Vshort control 0 pwl(0 0 20u 0 20.1u 1)
Sshort rext 0 control 0 pinshort
.model pinshort sw vt=0.5 vh=0.2 ron=1 roff=1e12

.option method=gear reltol=1e-4
.control
save i(vm10) i(vm1)

* The macro regulates within 0.1% by 15 us and the limiter holds within 0.1% 12 us after the short,
* so both averages take the last 4 us before each edge of the run.
* Cap the step at 50 ns, because with a 0.1 us or 0.2 us cap some slow_cold samples stop with
* "timestep too small" on vdda during the ramp.
tran 50n 38u
meas tran i10_reg avg i(vm10) from=16u to=20u
meas tran i1_reg avg i(vm1) from=16u to=20u
meas tran i10_short avg i(vm10) from=34u to=38u
meas tran i1_short avg i(vm1) from=34u to=38u

* print the ratios
let i10_reg_ua = i10_reg * 1e6
let i1_reg_ua = i1_reg * 1e6
let i10_ratio = i10_short / i10_reg
let i1_ratio = i1_short / i1_reg
echo "i10_reg_ua = $&i10_reg_ua"
echo "i1_reg_ua = $&i1_reg_ua"
echo "i10_ratio = $&i10_ratio"
echo "i1_ratio = $&i1_ratio"
.endc
.end
