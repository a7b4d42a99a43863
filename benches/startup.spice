Amris startup bench
.include $ROOT/benches/environment.spice
.include $ROOT/circuits/amris_core.spice
.include $ROOT/circuits/amris.spice

* run selection
* late=0: vdda and vref ramp together over 10 us
* late=1: vref steps 20 us after vdda has settled
* early=1: vref is up from the start while vdda ramps over 10 us
.param late=0 early=0
.param trefstart={1n + late * 30u} trefrise={early * 1n + (1 - early) * (10u - late * 9.9u)}

* supply and reference
Vsupply supply 0 pwl(0 0 10u {vdd})
Xsupply supply vdda env_supply
Vreference refsource 0 pwl(0 0 {trefstart} 0 {trefstart + trefrise} {vref})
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

* ramp together
tran 50n 80u
wrdata startup_ramp.txt i(vm10)

* late reference
alterparam late=1
reset
tran 50n 100u
wrdata startup_late.txt i(vm10)

* reference up before the supply
alterparam late=0
alterparam early=1
reset
tran 50n 80u
wrdata startup_early.txt i(vm10)
.endc
.end
