Amris shorted-pin bench
.include $ROOT/benches/environment.spice
.include $ROOT/circuits/amris_core.spice
.include $ROOT/circuits/amris.spice

* run selection
* early=0: the pin is shorted 60 us after power-up, once the macro regulates
* early=1: the pin is shorted before the supply ramps
* short=0: no short, the pin steps 30 us after power-up to the board resistor in parallel with rpartial
.param early=0
.param short=1
.param tshort={1n + (1 - early) * 60u}
.param rpartial=1e12

* partial shorts, as fractions of R_th (the board resistor over the 1 Ohm I10 ratio), or in Ohm where not 0
* each runs for window after the step
.param half=0.5
.param near=0.9
.param half_ohm=0
.param near_ohm=0
.param window=100u
.csparam board_ohm={rext}
.csparam half_fraction={half}
.csparam near_fraction={near}
.csparam half_given={half_ohm}
.csparam near_given={near_ohm}
.csparam window_s={window}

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
Vshort control 0 pwl(0 0 {tshort} 0 {tshort + 100n} {short})
Sshort rext 0 control 0 pinshort
.model pinshort sw vt=0.5 vh=0.2 ron=1 roff=1e12

* partial short across the pin
Vpartial stepcontrol 0 pwl(0 0 30u 0 30.1u {1 - short})
Spartial rext partial stepcontrol 0 pinshort
Rpartial partial 0 {rpartial}

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save i(vm10) i(vm1) v(xdut.gate) v(xdut.xlim.lim)

* short the regulating macro
* Cap the step at 50 ns, because with 0.2 us a patched limiter stopped with "timestep too small" on vdda
* during the supply ramp.
echo "running the short after regulation"
tran 0.1u 160u 0 50n
meas tran i10_reg avg i(vm10) from=50u to=60u
meas tran i1_reg avg i(vm1) from=50u to=60u
meas tran i10_late avg i(vm10) from=150u to=160u
meas tran i1_late avg i(vm1) from=150u to=160u
meas tran i10_late_peak max i(vm10) from=60u to=160u
let late_error = abs(i(vm10) / i10_late - 1)
meas tran late_last when late_error=0.01 cross=last from=60u
let late_above = (i(vm10) gt (2.5 * i10_reg)) * (time gt 60u)
meas tran late_above_time integ late_above from=60u to=160u
wrdata shorted_late.txt i(vm10) v(xdut.gate) v(xdut.xlim.lim)

* find the dip under the final value after the first peak, which shows ringing
let late_middle = (i10_late_peak + i10_late) / 2
meas tran late_fall when i(vm10)=$&late_middle fall=1 from=60u
meas tran i10_late_dip min i(vm10) from=$&late_fall to=160u
let dip_late_pct = (1 - i10_late_dip / i10_late) * 100
set dip_late_pct = $&dip_late_pct

let i10_reg_ua = i10_reg * 1e6
let i1_reg_ua = i1_reg * 1e6
let i10_late_ratio = i10_late / i10_reg
let i1_late_ratio = i1_late / i1_reg
let i10_peak_ratio = i10_late_peak / i10_reg
let settle_late_us = (late_last - 60u) * 1e6
let above_late_us = late_above_time * 1e6
let rth = board_ohm / i10_late_ratio
let rth_kohm = rth / 1e3
set i10_reg = $&i10_reg
set i1_reg = $&i1_reg
set i10_late_ratio = $&i10_late_ratio
set i1_late_ratio = $&i1_late_ratio
set i10_peak_ratio = $&i10_peak_ratio
set settle_late_us = $&settle_late_us
set above_late_us = $&above_late_us
set i10_reg_ua = $&i10_reg_ua
set i1_reg_ua = $&i1_reg_ua
set rth = $&rth
set rth_kohm = $&rth_kohm

* power up into the short
echo "running power-up into the short"
alterparam early=1
reset
save i(vm10) i(vm1) v(xdut.gate) v(xdut.xlim.lim)
tran 0.1u 100u 0 50n
meas tran i10_early avg i(vm10) from=90u to=100u
meas tran i1_early avg i(vm1) from=90u to=100u
let early_error = abs(i(vm10) / i10_early - 1)
meas tran early_last when early_error=0.01 cross=last from=10u
wrdata shorted_early.txt i(vm10) v(xdut.gate) v(xdut.xlim.lim)
let i10_early_ratio = i10_early / $i10_reg
let i1_early_ratio = i1_early / $i1_reg
let settle_early_us = (early_last - 10u) * 1e6
set i10_early_ratio = $&i10_early_ratio
set i1_early_ratio = $&i1_early_ratio
set settle_early_us = $&settle_early_us

* step the pin to each partial short
* The pin steps only where the target lies 0.1% or more under the board resistor, because a parallel resistor
* cannot raise it.
let step_stop = 30u + window_s
let final_from = step_stop - 10u
let before_from = step_stop - 20u
set step_stop = $&step_stop
set final_from = $&final_from
set before_from = $&before_from
foreach case half near
  strcmp other $case half
  if $other eq 0
    let target = half_given
    if half_given eq 0
      let target = half_fraction * $rth
    end
  else
    let target = near_given
    if near_given eq 0
      let target = near_fraction * $rth
    end
  end
  let parallel = 1e12
  let pin = board_ohm
  if target lt board_ohm * 0.999
    * less the 1 Ohm of the switch
    let parallel = 1 / (1 / target - 1 / board_ohm) - 1
    let pin = target
  end
  let pin_kohm = pin / 1e3
  set pin_kohm = $&pin_kohm
  echo "running the pin at $pin_kohm kOhm from 30 us ($case)"
  alterparam early=0
  alterparam short=0
  alterparam rpartial=$&parallel
  reset
  save i(vm10) i(vm1) v(xdut.gate) v(xdut.xlim.lim)
  tran 0.1u $step_stop 0 50n
  meas tran step_final avg i(vm10) from=$final_from to=$step_stop
  meas tran step_before avg i(vm10) from=$before_from to=$final_from
  meas tran lim_final avg v(xdut.xlim.lim) from=$final_from to=$step_stop
  meas tran lim_before avg v(xdut.xlim.lim) from=$before_from to=$final_from
  let step_error = abs(i(vm10) / step_final - 1)
  let step_worst = vecmax(step_error * (time gt 30u))
  let step_end = step_error[length(step_error) - 1]
  let step_drift = abs(step_final / step_before - 1)
  let lim_drift = abs(lim_final - lim_before)

  * settle within 1% of the last 10 us
  * I10 still moving by 0.1%, or lim by 2 mV, over the last 10 us means that the last 10 us are not final: lim
  * can creep for hundreds of us before the follower turns on. Such a case, like one that ends outside 1%,
  * gets the whole window as its settling time.
  let step_settle = window_s * 1e6
  if step_drift le 1e-3 and lim_drift le 2m and step_end lt 0.01
    let step_settle = 0
    if step_worst gt 0.01
      meas tran step_last when step_error=0.01 cross=last from=30u
      let step_settle = (step_last - 30u) * 1e6
    end
  end
  let step_above = (i(vm10) gt (2.5 * $i10_reg)) * (time gt 30u)
  meas tran step_above_time integ step_above from=30u to=$step_stop
  wrdata shorted_{$case}.txt i(vm10) v(xdut.gate) v(xdut.xlim.lim)
  let step_ratio = step_final / $i10_reg
  let step_above_us = step_above_time * 1e6
  let step_drift_pct = step_drift * 100
  let lim_drift_mv = lim_drift * 1e3
  echo "pin_{$case}_kohm = $pin_kohm"
  echo "i10_{$case}_ratio = $&step_ratio"
  echo "settle_{$case}_us = $&step_settle"
  echo "above_{$case}_us = $&step_above_us"
  echo "drift_{$case}_pct = $&step_drift_pct"
  echo "lim_drift_{$case}_mv = $&lim_drift_mv"
  set settle_$case = $&step_settle
  set above_$case = $&step_above_us
end

* take the worse of the 1 Ohm runs, and the worst of the partial shorts
let i10_short_ratio = $i10_early_ratio
if $i10_late_ratio > $i10_early_ratio
  let i10_short_ratio = $i10_late_ratio
end
let i1_short_ratio = $i1_early_ratio
if $i1_late_ratio > $i1_early_ratio
  let i1_short_ratio = $i1_late_ratio
end
let settle_short_us = $settle_early_us
if $settle_late_us > $settle_early_us
  let settle_short_us = $settle_late_us
end
let settle_partial_us = $settle_half
if $settle_near > $settle_half
  let settle_partial_us = $settle_near
end
let above_us = $above_late_us
if $above_half > above_us
  let above_us = $above_half
end
if $above_near > above_us
  let above_us = $above_near
end

echo "i10_reg_ua = $i10_reg_ua"
echo "i1_reg_ua = $i1_reg_ua"
echo "i10_late_ratio = $i10_late_ratio"
echo "i1_late_ratio = $i1_late_ratio"
echo "i10_peak_ratio = $i10_peak_ratio"
echo "settle_late_us = $settle_late_us"
echo "above_late_us = $above_late_us"
echo "rth_kohm = $rth_kohm"
echo "i10_early_ratio = $i10_early_ratio"
echo "i1_early_ratio = $i1_early_ratio"
echo "settle_early_us = $settle_early_us"
echo "i10_short_ratio = $&i10_short_ratio"
echo "i1_short_ratio = $&i1_short_ratio"
echo "settle_short_us = $&settle_short_us"
echo "settle_partial_us = $&settle_partial_us"
echo "above_us = $&above_us"
echo "dip_short_pct = $dip_late_pct"
.endc
.end
