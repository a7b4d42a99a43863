Amris loop bench
.include $ROOT/benches/environment.spice
.include $ROOT/circuits/amris_core.spice

* supply and reference
Vsupply supply 0 {vdd}
Xsupply supply vdda env_supply
Vreference refsource 0 {vref}
Xreference refsource vref 0 env_reference

* bias, core and limiter, loop broken between res (ret) and fb (fwd)
Xbias vdda 0 vbn vbnc vbp vbpc vbpo amris_bias
Xcore vdda 0 vref fwd ret i10 i1 gate vbn vbnc vbp vbpc vbpo amris_core
Xlim vdda 0 gate vbn vref amris_limit
Vinj fwd ret dc 0 ac 1
Iinj 0 ret dc 0 ac 0

* loads
Vmr ret board 0
Xboard board 0 env_board
Xcolumn10 i10 0 env_column10
Xcolumn1 i1 0 env_column1

.control
set wr_singlescale
set wr_vecnames

* operating point of the closed loop
op
let ires_ua = i(vmr) * 1e6
let ibias_ua = @n.xbias.xmn1.nsg13_hv_nmos[ids] * 1e6
echo "ires_ua = $&ires_ua"
echo "ibias_ua = $&ibias_ua"
wrdata op.txt ires_ua ibias_ua

* voltage injection
ac dec 50 1 1g
wrdata loop_voltage.txt v(ret) v(fwd)

* current injection
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 50 1 1g
wrdata loop_current.txt i(vinj)
.endc
.end
