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
* code, and one that cannot flip against its latch keeps its old state and shows as a wrong step. Between two
* codes it takes three points. Below 0 C the changing bit stops half-way on the middle one, because a whole
* step took about 1500 iterations a code at slow_cold, and above it the bit moves at once, because the half-way
* point took twelve minutes at fast_hot. The codes themselves see the same levels either way.
.func below() {floor(V(order) + 1e-6)}
.func fraction() {temper < 0 ? min(max(2 * (V(order) - below()) - 0.5, 0), 1) : (V(order) - below() > 0.6 ? 1 : 0)}
.func bit(x, n) {floor(x / pow(2, n)) - 2 * floor(x / pow(2, n + 1))}
.func gray(x, n) {bit(x, n) + bit(x, n + 1) - 2 * bit(x, n) * bit(x, n + 1)}
.func level(n) {vddd * (gray(below(), n) + (gray(below() + 1, n) - gray(below(), n)) * fraction())}
Vorder order 0 dc 0
Btrim0 drive0 0 V = level(0)
Xtrim0 drive0 trim0 0 env_driver
Btrim1 drive1 0 V = level(1)
Xtrim1 drive1 trim1 0 env_driver
Btrim2 drive2 0 V = level(2)
Xtrim2 drive2 trim2 0 env_driver
Btrim3 drive3 0 V = level(3)
Xtrim3 drive3 trim3 0 env_driver
Btrim4 drive4 0 V = level(4)
Xtrim4 drive4 trim4 0 env_driver
Btrim5 drive5 0 V = level(5)
Xtrim5 drive5 trim5 0 env_driver
Btrim6 drive6 0 V = level(6)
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

* every code, each from the last one's solution, in quarter codes
dc vorder 0 127 0.25
wrdata code_sweep.txt v(order) i(vm10) i(vm1) v(xdut.fb) v(vref)
.endc
.end
