Amris trim variant bench with a held code
.include $ROOT/benches/environment.spice
.include $ROOT/circuits/amris_trim.spice

* the code that the trim bench finds at typical
.param code=60
.func bit(n) {vddd * (floor(code / 2**n) - 2 * floor(code / 2**(n + 1)))}

* supplies and reference, vddd and the code before vdda
Vsupply supply 0 pwl(0 0 10u {vdd})
Xsupply supply vdda env_supply
Vlogic logic 0 pwl(0 0 100n {vddd})
Xlogic logic vddd env_supply
Vreference refsource 0 {vref}
Xreference refsource vref 0 env_reference

* code pins
Vtrim0 drive0 0 pwl(0 0 100n {bit(0)})
Xtrim0 drive0 trim0 0 env_driver
Vtrim1 drive1 0 pwl(0 0 100n {bit(1)})
Xtrim1 drive1 trim1 0 env_driver
Vtrim2 drive2 0 pwl(0 0 100n {bit(2)})
Xtrim2 drive2 trim2 0 env_driver
Vtrim3 drive3 0 pwl(0 0 100n {bit(3)})
Xtrim3 drive3 trim3 0 env_driver
Vtrim4 drive4 0 pwl(0 0 100n {bit(4)})
Xtrim4 drive4 trim4 0 env_driver
Vtrim5 drive5 0 pwl(0 0 100n {bit(5)})
Xtrim5 drive5 trim5 0 env_driver
Vtrim6 drive6 0 pwl(0 0 100n {bit(6)})
Xtrim6 drive6 trim6 0 env_driver

* macro and its loads
Xdut vdda 0 vddd vref i10 i1 trim0 trim1 trim2 trim3 trim4 trim5 trim6 amris_trim
Vm10 i10 column10 0
Xcolumn10 column10 0 env_column10
Vm1 i1 column1 0
Xcolumn1 column1 0 env_column1

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vm10) i(vm1) v(xdut.fb)
tran 50n 30u 0 50n uic
meas tran i10 avg i(vm10) from=25u to=30u
meas tran i1 avg i(vm1) from=25u to=30u
meas tran fb avg v(xdut.fb) from=25u to=30u
let i10_ua = i10 * 1e6
let i1_ua = i1 * 1e6
let fb_v = fb
echo "i10_ua = $&i10_ua"
echo "i1_ua = $&i1_ua"
echo "fb_v = $&fb_v"
.endc
.end
