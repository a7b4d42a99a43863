Amris noise bench
.include $ROOT/benches/environment.spice
.include $ROOT/circuits/amris_core.spice
.include $ROOT/circuits/amris.spice

* supply and reference
Vsupply supply 0 {vdd}
Xsupply supply vdda env_supply
Vreference refsource 0 dc {vref} ac 1
Xreference refsource vref 0 env_reference

* macro and its loads
Xdut vdda 0 vref rext i10 i1 amris
Vmr rext board 0
Xboard board 0 env_board
Vm10 i10 column10 0
Xcolumn10 column10 0 env_column10
Xcolumn1 i1 0 env_column1

* I10 as a voltage for .noise, 1 V per A
Hsense sense 0 Vm10 1

.control
set wr_singlescale
set wr_vecnames

* operating point
op
let ires_ua = i(vmr) * 1e6
let ibias_ua = @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids] * 1e6
echo "ires_ua = $&ires_ua"
echo "ibias_ua = $&ibias_ua"
wrdata op.txt ires_ua ibias_ua

* I10 noise from 10 Hz to 1 MHz
noise v(sense) vreference dec 20 10 1meg 1
setplot noise2
wrdata noise_total.txt onoise_total
.endc
.end
