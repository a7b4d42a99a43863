Amris supply headroom bench
.include $ROOT/benches/environment.spice
.include $ROOT/circuits/amris_core.spice
.include $ROOT/circuits/amris.spice

* supply at the corner's level, then down from 2.8 V to 1.8 V and back up to 2.8 V in 50 mV steps of 30 us
Vsupply supply 0 pwl(
+ 0 0 10u {vdd} 100u {vdd} 101u 2.8 130u 2.8 131u 2.75 160u 2.75
+ 161u 2.7 190u 2.7 191u 2.65 220u 2.65 221u 2.6 250u 2.6 251u 2.55
+ 280u 2.55 281u 2.5 310u 2.5 311u 2.45 340u 2.45 341u 2.4 370u 2.4
+ 371u 2.35 400u 2.35 401u 2.3 430u 2.3 431u 2.25 460u 2.25 461u 2.2
+ 490u 2.2 491u 2.15 520u 2.15 521u 2.1 550u 2.1 551u 2.05 580u 2.05
+ 581u 2 610u 2 611u 1.95 640u 1.95 641u 1.9 670u 1.9 671u 1.85
+ 700u 1.85 701u 1.8 730u 1.8 731u 1.85 760u 1.85 761u 1.9 790u 1.9
+ 791u 1.95 820u 1.95 821u 2 850u 2 851u 2.05 880u 2.05 881u 2.1
+ 910u 2.1 911u 2.15 940u 2.15 941u 2.2 970u 2.2 971u 2.25 1000u 2.25
+ 1001u 2.3 1030u 2.3 1031u 2.35 1060u 2.35 1061u 2.4 1090u 2.4
+ 1091u 2.45 1120u 2.45 1121u 2.5 1150u 2.5 1151u 2.55 1180u 2.55
+ 1181u 2.6 1210u 2.6 1211u 2.65 1240u 2.65 1241u 2.7 1270u 2.7
+ 1271u 2.75 1300u 2.75 1301u 2.8 1330u 2.8)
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
tran 20n 1330u
wrdata headroom.txt v(supply) i(vm10)
.endc
.end
