Amris supply headroom bench
.include $ROOT/benches/environment.spice
.include $ROOT/circuits/amris_core.spice
.include $ROOT/circuits/amris.spice

* supply at the corner's level, then down from 2.8 V to 1.8 V in 50 mV steps of 30 us
Vsupply supply 0 pwl(
+ 0 0 10u {vdd} 100u {vdd} 101u 2.8 130u 2.8 131u 2.75
+ 160u 2.75 161u 2.7 190u 2.7 191u 2.65 220u 2.65 221u 2.6
+ 250u 2.6 251u 2.55 280u 2.55 281u 2.5 310u 2.5 311u 2.45
+ 340u 2.45 341u 2.4 370u 2.4 371u 2.35 400u 2.35 401u 2.3
+ 430u 2.3 431u 2.25 460u 2.25 461u 2.2 490u 2.2 491u 2.15
+ 520u 2.15 521u 2.1 550u 2.1 551u 2.05 580u 2.05 581u 2.0
+ 610u 2.0 611u 1.95 640u 1.95 641u 1.9 670u 1.9 671u 1.85
+ 700u 1.85 701u 1.8 730u 1.8)
Xsupply supply vdda env_supply
Vreference refsource 0 {vref}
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
save supply i(vm10)
tran 20n 730u
wrdata headroom.txt v(supply) i(vm10)
.endc
.end
