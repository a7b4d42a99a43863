Amris trim variant bench
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/environment.spice
.include $ROOT/circuits/amris_trim.spice

* supplies and reference, levels set by the steps below
* vddd and the code come up before vdda, as a tester applies them
Vsupply supply 0 pwl(0 0 10u 3.3)
Xsupply supply vdda env_supply
Vlogic logic 0 pwl(0 0 100n {vddd})
Xlogic logic vddd env_supply
Vreference refsource 0 {vref}
Xreference refsource vref 0 env_reference

* code pins
Vtrim0 drive0 0 pwl(0 0 100n 0)
Xtrim0 drive0 trim0 0 env_driver
Vtrim1 drive1 0 pwl(0 0 100n 0)
Xtrim1 drive1 trim1 0 env_driver
Vtrim2 drive2 0 pwl(0 0 100n 0)
Xtrim2 drive2 trim2 0 env_driver
Vtrim3 drive3 0 pwl(0 0 100n 0)
Xtrim3 drive3 trim3 0 env_driver
Vtrim4 drive4 0 pwl(0 0 100n 0)
Xtrim4 drive4 trim4 0 env_driver
Vtrim5 drive5 0 pwl(0 0 100n 0)
Xtrim5 drive5 trim5 0 env_driver
Vtrim6 drive6 0 pwl(0 0 100n 0)
Xtrim6 drive6 trim6 0 env_driver

* macro and its loads
Xdut vdda 0 vddd vref i10 i1 trim0 trim1 trim2 trim3 trim4 trim5 trim6 amris_trim
Vm10 i10 column10 0
Xcolumn10 column10 0 env_column10
Vm1 i1 column1 0
Xcolumn1 column1 0 env_column1

* KLU runs these transients about a fifth faster than Sparse, with the same figures
.option method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vm10) i(vm1) i(vsupply) i(vlogic) v(xdut.fb)
$TRIM_STEPS
.endc
.end
