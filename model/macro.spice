Amris model block bench: the whole macro
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/environment.spice
.include $ROOT/circuits/amris.spice

* supply ramp and reference
Vsupply supply 0 pwl(0 0 10u {vdd})
Xsupply supply vdda env_supply
Vreference refsource 0 {vref}
Xreference refsource vref 0 env_reference

* macro, board and column loads
Xdut vdda 0 vref rext i10 i1 amris
Xboard rext 0 env_board
Vm10 i10 column10 0
Xcolumn10 column10 0 env_column10
Vm1 i1 column1 0
Xcolumn1 column1 0 env_column1

.control
save i(vm10) i(vm1) v(rext) v(xdut.gate)
* Only the settled end is read, so a 0.1 us step serves. A 20 ns step gives the same seven
* digits in four times the time, and 0.5 us stops on the time step in the supply ramp of
* some mismatch samples at slow_cold.
tran 50n 200u

* average the last 10 us
meas tran i10 avg i(vm10) from=190u to=200u
meas tran i1 avg i(vm1) from=190u to=200u
meas tran vres avg v(rext) from=190u to=200u
meas tran vgate avg v(xdut.gate) from=190u to=200u
let macro_i10_ua = i10 * 1e6
let macro_i1_ua = i1 * 1e6
let macro_res_v = vres
let macro_gate_v = vgate
print macro_i10_ua macro_i1_ua macro_res_v macro_gate_v
.endc
.end
