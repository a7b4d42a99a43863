Amris trim variant with its register
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/environment.spice
.include $ROOT/circuits/amris_trim.spice

* supplies and reference
* vddd comes up with rst_n low before vdda, as the datasheet's power-up order asks
Vsupply supply 0 pwl(0 0 10u {vdd})
Xsupply supply vdda env_supply
Vlogic logic 0 pwl(0 0 100n {vddd})
Xlogic logic vddd env_supply
Vreference refsource 0 {vref}
Xreference refsource vref 0 env_reference

* tester, levels on vddd, edges set by the steps below
Vrst rst_n 0 pwl(0 0 1 0)
Vsclk sclk 0 pwl(0 0 1 0)
Vsdi sdi 0 pwl(0 0 1 0)
Vload load 0 pwl(0 0 1 0)

* register by Icarus, between bridges with the edges of a standard cell at vddd
* The input bridge switches at half of vddd with no unknown band, because Icarus takes 0 to x and then
* x to 1 as two rising edges, so each sclk pulse shifted twice.
.model tester_in adc_bridge(in_low={0.5 * vddd} in_high={0.5 * vddd} rise_delay=100p fall_delay=100p)
Atester [rst_n sclk sdi load] [rst_n_d sclk_d sdi_d load_d] tester_in
.model trim_register d_cosim simulation="ivlng" sim_args=["amris_trim_reg.vvp"]
Aregister [rst_n_d sclk_d sdi_d load_d] [sdo_d code6 code5 code4 code3 code2 code1 code0] trim_register
.model register_out dac_bridge(out_low=0 out_high={vddd} out_undef={0.5 * vddd} t_rise=300p t_fall=300p input_load=1f)
Aout [sdo_d code6 code5 code4 code3 code2 code1 code0] [sdo drive6 drive5 drive4 drive3 drive2 drive1 drive0] register_out

* code pins
Xtrim0 drive0 trim0 0 env_driver
Xtrim1 drive1 trim1 0 env_driver
Xtrim2 drive2 trim2 0 env_driver
Xtrim3 drive3 trim3 0 env_driver
Xtrim4 drive4 trim4 0 env_driver
Xtrim5 drive5 trim5 0 env_driver
Xtrim6 drive6 trim6 0 env_driver
Rsdo sdo 0 1meg

* macro and its loads
Xdut vdda 0 vddd vref i10 i1 trim0 trim1 trim2 trim3 trim4 trim5 trim6 amris_trim
Vm10 i10 column10 0
Xcolumn10 column10 0 env_column10
Vm1 i1 column1 0
Xcolumn1 column1 0 env_column1

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vm10) i(vm1) v(xdut.fb) v(sdo) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
$MIXED_STEPS
.endc
.end
