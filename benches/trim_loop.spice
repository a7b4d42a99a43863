Amris trim variant loop bench
.include $ROOT/benches/environment.spice
.include $ROOT/circuits/amris_core.spice
.include $ROOT/circuits/amris_rtrim.spice

* codes at both ends of the range and in the middle
.param code=0
.func bit(n) {vddd * (floor(code / 2**n) - 2 * floor(code / 2**(n + 1)))}

* supplies, reference and code pins at their final levels, for the operating point
Vsupply supply 0 dc {vdd}
Xsupply supply vdda env_supply
Vlogic logic 0 dc {vddd}
Xlogic logic vddd env_supply
Vreference refsource 0 {vref}
Xreference refsource vref 0 env_reference
Vtrim0 drive0 0 dc {bit(0)}
Xtrim0 drive0 trim0 0 env_driver
Vtrim1 drive1 0 dc {bit(1)}
Xtrim1 drive1 trim1 0 env_driver
Vtrim2 drive2 0 dc {bit(2)}
Xtrim2 drive2 trim2 0 env_driver
Vtrim3 drive3 0 dc {bit(3)}
Xtrim3 drive3 trim3 0 env_driver
Vtrim4 drive4 0 dc {bit(4)}
Xtrim4 drive4 trim4 0 env_driver
Vtrim5 drive5 0 dc {bit(5)}
Xtrim5 drive5 trim5 0 env_driver
Vtrim6 drive6 0 dc {bit(6)}
Xtrim6 drive6 trim6 0 env_driver

* bias, core and string, loop broken between the tap tree (ret) and the OTA input (fwd)
Xbias vdda 0 vbn vbnc vbp vbpc vbpo amris_bias
Xcore vdda 0 vref fwd res i10 i1 gate vbn vbnc vbp vbpc vbpo amris_core
Vmr res top 0
Xrt vdda 0 vddd top ret trim0 trim1 trim2 trim3 trim4 trim5 trim6 amris_rtrim
Vinj fwd ret dc 0 ac 1
Iinj 0 ret dc 0 ac 0

* loads
Xcolumn10 i10 0 env_column10
Xcolumn1 i1 0 env_column1

* Each ac analysis solves its own operating point, which gmin stepping reaches from zero. The plain
* Newton attempt before it never converged here and took about 100 s a search at slow_cold, so it is
* skipped. The first ac analysis keeps the point it solved for the regulation check.
.option method=gear reltol=1e-4 keepopinfo noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all

foreach code 0 64 127
  * set the code
  alterparam code = $code
  reset

  * voltage injection
  alter @vinj[acmag]=1
  alter @iinj[acmag]=0
  ac dec 50 1 1g
  wrdata loop_voltage_{$code}.txt v(ret) v(fwd)

  * operating point under that analysis
  setplot previous
  let ires_ua = i(vmr) * 1e6
  let fb_v = v(fwd)
  let ibias_ua = @n.xbias.xmn1.nsg13_hv_nmos[ids] * 1e6
  echo "code $code: ires_ua = $&ires_ua, fb_v = $&fb_v, ibias_ua = $&ibias_ua"
  wrdata op_{$code}.txt ires_ua fb_v ibias_ua

  * Stop at a point that does not regulate, which the post rejects. With a dead OTA the search for the
  * next code's point failed its gmin stepping and ran for over 13 minutes in ngspice's transient fallback.
  if abs(fb_v - v(vref)) > 0.01 * v(vref)
    echo "code $code: fb does not regulate, so the remaining codes are not run"
    break
  end

  * current injection
  alter @vinj[acmag]=0
  alter @iinj[acmag]=1
  ac dec 50 1 1g
  wrdata loop_current_{$code}.txt i(vinj)
end
.endc
.end
