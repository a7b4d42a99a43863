Amris model block bench: board resistor and column loads
.include $SIGNOFF_HEADER
.include $ROOT/benches/environment.spice

* board resistor at temperature
Vpin pin 0 {vref}
Xboard pin 0 env_board

* column mirror inputs, each driven by a swept current
Iload10 0 column10 0
Xcolumn10 column10 0 env_column10
Iload1 0 column1 0
Xcolumn1 column1 0 env_column1

.option reltol=1e-5

.control
set wr_singlescale
set wr_vecnames

* board resistance
op
let load_rext_kohm = v(pin) / -i(vpin) / 1e3
print load_rext_kohm

* load lines, up to twice the nominal currents
dc iload10 0.5u 20u 50n
wrdata load10.txt v(column10)
dc iload1 0.05u 2u 5n
wrdata load1.txt v(column1)
.endc
.end
