Amris slow supply ramp bench
.include $ROOT/benches/environment.spice
.include $ROOT/circuits/amris_core.spice
.include $ROOT/circuits/amris.spice

* vdda and vref ramp together over 10 ms, too slowly to start the bias through
* capacitance, so the start-up circuit alone must lift it from zero current
Vsupply supply 0 pwl(0 0 10m {vdd})
Xsupply supply vdda env_supply
Vreference refsource 0 pwl(0 0 10m {vref})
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
set wr_singlescale
set wr_vecnames
save i(vm10)
tran 1u 10.06m
wrdata startup_slow.txt i(vm10)
.endc
.end
