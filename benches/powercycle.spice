Amris power-cycle bench
.include $ROOT/benches/environment.spice
.include $ROOT/circuits/amris_core.spice
.include $ROOT/circuits/amris.spice

* supply: power-up, regulation, then off for 20 us and back
* The power-down leaves the floating nodes of the bias block at their operating charge, which the
* power-up from 0 V of the startup bench never shows.
.param tdown=30u
Vsupply supply 0 pwl(0 0 10u {vdd} {tdown} {vdd} {tdown + 1u} 0 {tdown + 21u} 0 {tdown + 31u} {vdd})
Xsupply supply vdda env_supply

* reference: rises with the first ramp and then holds through the cycle
Vreference refsource 0 pwl(0 0 10u {vref})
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
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vm10) v(vdda)
tran 50n 85u
wrdata powercycle.txt i(vm10) v(vdda)
.endc
.end
