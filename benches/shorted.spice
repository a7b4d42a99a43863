Amris shorted-pin bench
.include $ROOT/benches/environment.spice
.include $ROOT/circuits/amris_core.spice
.include $ROOT/circuits/amris.spice

* run selection
* early=0: the pin is shorted 60 us after power-up, once the macro regulates
* early=1: the pin is shorted before the supply ramps
.param early=0
.param tshort={1n + (1 - early) * 60u}

* supply and reference
Vsupply supply 0 pwl(0 0 10u {vdd})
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

* 1 Ohm across the pin
Vshort control 0 pwl(0 0 {tshort} 0 {tshort + 100n} 1)
Sshort rext 0 control 0 pinshort
.model pinshort sw vt=0.5 vh=0.2 ron=1 roff=1e12

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save i(vm10) i(vm1) v(xdut.gate) v(xdut.xlim.lim)

* short the regulating macro
echo "running the short after regulation"
tran 20n 160u
meas tran i10_reg avg i(vm10) from=50u to=60u
meas tran i1_reg avg i(vm1) from=50u to=60u
meas tran i10_late avg i(vm10) from=150u to=160u
meas tran i1_late avg i(vm1) from=150u to=160u
meas tran i10_late_peak max i(vm10) from=60u to=160u
let late_error = abs(i(vm10) / i10_late - 1)
meas tran late_last when late_error=0.01 cross=last from=60u
wrdata shorted_late.txt i(vm10) v(xdut.gate) v(xdut.xlim.lim)
let i10_reg_ua = i10_reg * 1e6
let i1_reg_ua = i1_reg * 1e6
let i10_late_ratio = i10_late / i10_reg
let i1_late_ratio = i1_late / i1_reg
let i10_peak_ratio = i10_late_peak / i10_reg
let settle_late_us = (late_last - 60u) * 1e6
set i10_reg = $&i10_reg
set i1_reg = $&i1_reg
set i10_late_ratio = $&i10_late_ratio
set i1_late_ratio = $&i1_late_ratio
set i10_peak_ratio = $&i10_peak_ratio
set settle_late_us = $&settle_late_us
set i10_reg_ua = $&i10_reg_ua
set i1_reg_ua = $&i1_reg_ua

* power up into the short
echo "running power-up into the short"
alterparam early=1
reset
save i(vm10) i(vm1) v(xdut.gate) v(xdut.xlim.lim)
tran 20n 100u
meas tran i10_early avg i(vm10) from=90u to=100u
meas tran i1_early avg i(vm1) from=90u to=100u
let early_error = abs(i(vm10) / i10_early - 1)
meas tran early_last when early_error=0.01 cross=last from=10u
wrdata shorted_early.txt i(vm10) v(xdut.gate) v(xdut.xlim.lim)
let i10_early_ratio = i10_early / $i10_reg
let i1_early_ratio = i1_early / $i1_reg
let settle_early_us = (early_last - 10u) * 1e6

* take the worse of the two runs
let i10_short_ratio = i10_early_ratio
if $i10_late_ratio > i10_early_ratio
  let i10_short_ratio = $i10_late_ratio
end
let i1_short_ratio = i1_early_ratio
if $i1_late_ratio > i1_early_ratio
  let i1_short_ratio = $i1_late_ratio
end
let settle_short_us = settle_early_us
if $settle_late_us > settle_early_us
  let settle_short_us = $settle_late_us
end

echo "i10_reg_ua = $i10_reg_ua"
echo "i1_reg_ua = $i1_reg_ua"
echo "i10_late_ratio = $i10_late_ratio"
echo "i1_late_ratio = $i1_late_ratio"
echo "i10_peak_ratio = $i10_peak_ratio"
echo "settle_late_us = $settle_late_us"
echo "i10_early_ratio = $&i10_early_ratio"
echo "i1_early_ratio = $&i1_early_ratio"
echo "settle_early_us = $&settle_early_us"
echo "i10_short_ratio = $&i10_short_ratio"
echo "i1_short_ratio = $&i1_short_ratio"
echo "settle_short_us = $&settle_short_us"
.endc
.end
