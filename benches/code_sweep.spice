Amris trim variant code sweep
.include $ROOT/benches/environment.spice
.include $ROOT/circuits/amris_trim.spice

* supplies and reference
Vsupply supply 0 dc {vdd}
Xsupply supply vdda env_supply
Vlogic logic 0 dc {vddd}
Xlogic logic vddd env_supply
Vreference refsource 0 {vref}
Xreference refsource vref 0 env_reference

* code pins, every code in Gray order at vddd
* The sweep steps through the codes in Gray order from the last solution, so one level shifter flips at each
* step, and one that cannot flip against its latch keeps its old state and shows as a wrong step.
Vorder order 0 dc 0
Btrim0 drive0 0 V = {vddd} * ((floor((V(order) + 0.5) / 1) - 2 * floor((V(order) + 0.5) / 2)) + (floor((V(order) + 0.5) / 2) - 2 * floor((V(order) + 0.5) / 4)) - 2 * (floor((V(order) + 0.5) / 1) - 2 * floor((V(order) + 0.5) / 2)) * (floor((V(order) + 0.5) / 2) - 2 * floor((V(order) + 0.5) / 4)))
Xtrim0 drive0 trim0 0 env_driver
Btrim1 drive1 0 V = {vddd} * ((floor((V(order) + 0.5) / 2) - 2 * floor((V(order) + 0.5) / 4)) + (floor((V(order) + 0.5) / 4) - 2 * floor((V(order) + 0.5) / 8)) - 2 * (floor((V(order) + 0.5) / 2) - 2 * floor((V(order) + 0.5) / 4)) * (floor((V(order) + 0.5) / 4) - 2 * floor((V(order) + 0.5) / 8)))
Xtrim1 drive1 trim1 0 env_driver
Btrim2 drive2 0 V = {vddd} * ((floor((V(order) + 0.5) / 4) - 2 * floor((V(order) + 0.5) / 8)) + (floor((V(order) + 0.5) / 8) - 2 * floor((V(order) + 0.5) / 16)) - 2 * (floor((V(order) + 0.5) / 4) - 2 * floor((V(order) + 0.5) / 8)) * (floor((V(order) + 0.5) / 8) - 2 * floor((V(order) + 0.5) / 16)))
Xtrim2 drive2 trim2 0 env_driver
Btrim3 drive3 0 V = {vddd} * ((floor((V(order) + 0.5) / 8) - 2 * floor((V(order) + 0.5) / 16)) + (floor((V(order) + 0.5) / 16) - 2 * floor((V(order) + 0.5) / 32)) - 2 * (floor((V(order) + 0.5) / 8) - 2 * floor((V(order) + 0.5) / 16)) * (floor((V(order) + 0.5) / 16) - 2 * floor((V(order) + 0.5) / 32)))
Xtrim3 drive3 trim3 0 env_driver
Btrim4 drive4 0 V = {vddd} * ((floor((V(order) + 0.5) / 16) - 2 * floor((V(order) + 0.5) / 32)) + (floor((V(order) + 0.5) / 32) - 2 * floor((V(order) + 0.5) / 64)) - 2 * (floor((V(order) + 0.5) / 16) - 2 * floor((V(order) + 0.5) / 32)) * (floor((V(order) + 0.5) / 32) - 2 * floor((V(order) + 0.5) / 64)))
Xtrim4 drive4 trim4 0 env_driver
Btrim5 drive5 0 V = {vddd} * ((floor((V(order) + 0.5) / 32) - 2 * floor((V(order) + 0.5) / 64)) + (floor((V(order) + 0.5) / 64) - 2 * floor((V(order) + 0.5) / 128)) - 2 * (floor((V(order) + 0.5) / 32) - 2 * floor((V(order) + 0.5) / 64)) * (floor((V(order) + 0.5) / 64) - 2 * floor((V(order) + 0.5) / 128)))
Xtrim5 drive5 trim5 0 env_driver
Btrim6 drive6 0 V = {vddd} * ((floor((V(order) + 0.5) / 64) - 2 * floor((V(order) + 0.5) / 128)) + (floor((V(order) + 0.5) / 128) - 2 * floor((V(order) + 0.5) / 256)) - 2 * (floor((V(order) + 0.5) / 64) - 2 * floor((V(order) + 0.5) / 128)) * (floor((V(order) + 0.5) / 128) - 2 * floor((V(order) + 0.5) / 256)))
Xtrim6 drive6 trim6 0 env_driver

* macro and its loads
Xdut vdda 0 vddd vref i10 i1 trim0 trim1 trim2 trim3 trim4 trim5 trim6 amris_trim
Vm10 i10 column10 0
Xcolumn10 column10 0 env_column10
Vm1 i1 column1 0
Xcolumn1 column1 0 env_column1

* Raise the sweep's iteration limit, because at its default a sweep at slow_cold with vdda at 3.6 V took
* four minutes and with 500 it takes half a minute. KLU found no first point at slow_cold until every node got a
* 1 TOhm shunt (4 pA at most), because some nets of the extracted core leave the matrix singular.
.option method=gear reltol=1e-4 itl2=500 klu rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(order) i(vm10) i(vm1) v(xdut.fb) v(vref)

* every code, each from the last one's solution
dc vorder 0 127 1
wrdata code_sweep.txt v(order) i(vm10) i(vm1) v(xdut.fb) v(vref)
.endc
.end
