Amris trim string bench
.include $ROOT/circuits/amris_shift.spice
.include $ROOT/circuits/amris_rtrim.spice

* supplies
Vsupply supply 0 {vdd}
Rsupply supply vdda 1
Vlogic logic 0 {vddd}
Rlogic logic vddd 1

* code pins
Vtrim0 code0 0 0
Rtrim0 code0 trim0 1k
Vtrim1 code1 0 0
Rtrim1 code1 trim1 1k
Vtrim2 code2 0 0
Rtrim2 code2 trim2 1k
Vtrim3 code3 0 0
Rtrim3 code3 trim3 1k
Vtrim4 code4 0 0
Rtrim4 code4 trim4 1k
Vtrim5 code5 0 0
Rtrim5 code5 trim5 1k
Vtrim6 code6 0 0
Rtrim6 code6 trim6 1k

* string with 10 uA forced into res, fb sensed only
Xdut vdda 0 vddd res fb trim0 trim1 trim2 trim3 trim4 trim5 trim6 amris_rtrim
Ires 0 res 10u
Cfb fb 0 1p

.option sparse method=gear reltol=1e-4
.control
set num_threads=1

* result vectors in a plot of their own
setplot new
set results = $curplot
let high = @vlogic[dc]
let ntemp = 14
let rtap = vector(3 * ntemp)
let rstep = vector(2)
let position_error = 0
let leak = 0
let ires = 0
let runs = 0
let count = 0

* sweep codes 0, 64 and 127 over temperature
* Every op is checked for the tap that fb shows, because a failed op falls back to a transient one.
foreach code 0 64 127
  setplot $results
  let c = $code
  echo "code $code"
  alter vtrim0 dc = high * (floor(c) - 2 * floor(c / 2))
  alter vtrim1 dc = high * (floor(c / 2) - 2 * floor(c / 4))
  alter vtrim2 dc = high * (floor(c / 4) - 2 * floor(c / 8))
  alter vtrim3 dc = high * (floor(c / 8) - 2 * floor(c / 16))
  alter vtrim4 dc = high * (floor(c / 16) - 2 * floor(c / 32))
  alter vtrim5 dc = high * (floor(c / 32) - 2 * floor(c / 64))
  alter vtrim6 dc = high * (floor(c / 64) - 2 * floor(c / 128))
  foreach celsius -40 -25 -10 0 10 17 27 37 50 70 85 100 115 125
    option temp=$celsius
    op

    * read fb and the current at the string's foot, which any leak from the tree changes
    let position = 127 * (v(fb) - v(xdut.tap0)) / (v(res) - v(xdut.tap0))
    let bottom = -@n.xdut.xh.nr1[ibody]
    let {$results}.rtap[{$results}.count] = v(fb) / 10u
    let {$results}.position_error = max({$results}.position_error, abs(position - {$results}.c))
    let {$results}.leak = max({$results}.leak, abs(bottom - 10u))
    if $code = 64 & $celsius = 27
      let {$results}.ires = bottom
    end
    let {$results}.count = {$results}.count + 1
    let {$results}.runs = {$results}.runs + 1
    destroy $curplot
    setplot $results
  end
end

* neighbours of code 64 at 27 C for the step
option temp=27
let count = 0
foreach code 63 65
  setplot $results
  let c = $code
  echo "code $code"
  alter vtrim0 dc = high * (floor(c) - 2 * floor(c / 2))
  alter vtrim1 dc = high * (floor(c / 2) - 2 * floor(c / 4))
  alter vtrim2 dc = high * (floor(c / 4) - 2 * floor(c / 8))
  alter vtrim3 dc = high * (floor(c / 8) - 2 * floor(c / 16))
  alter vtrim4 dc = high * (floor(c / 16) - 2 * floor(c / 32))
  alter vtrim5 dc = high * (floor(c / 32) - 2 * floor(c / 64))
  alter vtrim6 dc = high * (floor(c / 64) - 2 * floor(c / 128))
  op
  let position = 127 * (v(fb) - v(xdut.tap0)) / (v(res) - v(xdut.tap0))
  let {$results}.rstep[{$results}.count] = v(fb) / 10u
  let {$results}.position_error = max({$results}.position_error, abs(position - {$results}.c))
  let {$results}.count = {$results}.count + 1
  let {$results}.runs = {$results}.runs + 1
  destroy $curplot
  setplot $results
end

* figures, index 0 is -40 C, 6 is 27 C, 5 and 7 are 17 C and 37 C, 13 is 125 C
let r0 = rtap[0, 13]
let r64 = rtap[14, 27]
let r127 = rtap[28, 41]
let rtap0_kohm = r0[6] / 1e3
let rtap64_kohm = r64[6] / 1e3
let rtap127_kohm = r127[6] / 1e3
let tc1_code0_ppm = (r0[7] - r0[5]) / (20 * r0[6]) * 1e6
let tc1_code64_ppm = (r64[7] - r64[5]) / (20 * r64[6]) * 1e6
let tc1_code127_ppm = (r127[7] - r127[5]) / (20 * r127[6]) * 1e6
let tc2_code64_ppm_k2 = (r64[7] + r64[5] - 2 * r64[6]) / (200 * r64[6]) * 1e6
let drift_cold_code0_pct = (r0[0] / r0[6] - 1) * 100
let drift_hot_code0_pct = (r0[13] / r0[6] - 1) * 100
let drift_cold_code64_pct = (r64[0] / r64[6] - 1) * 100
let drift_hot_code64_pct = (r64[13] / r64[6] - 1) * 100
let drift_cold_code127_pct = (r127[0] / r127[6] - 1) * 100
let drift_hot_code127_pct = (r127[13] / r127[6] - 1) * 100
let tc_box_code0_ppm = (vecmax(r0) - vecmin(r0)) / r0[6] / 165 * 1e6
let tc_box_code64_ppm = (vecmax(r64) - vecmin(r64)) / r64[6] / 165 * 1e6
let tc_box_code127_ppm = (vecmax(r127) - vecmin(r127)) / r127[6] / 165 * 1e6
let tc_box_ppm = max(max(tc_box_code0_ppm, tc_box_code64_ppm), tc_box_code127_ppm)
let step_pct = (rstep[1] - rstep[0]) / 2 / r64[6] * 100
let ires_ua = ires * 1e6
let ileak_na = leak * 1e9
let tap_error_lsb = position_error

* print the figures unless an op missed its tap
* A wrong latch state or a fallback op shows as fb off its tap, so the figures are withheld then.
echo "op_runs = $&runs"
if tap_error_lsb < 0.25
  echo "rtap0_kohm = $&rtap0_kohm"
  echo "rtap64_kohm = $&rtap64_kohm"
  echo "rtap127_kohm = $&rtap127_kohm"
  echo "tc1_code0_ppm = $&tc1_code0_ppm"
  echo "tc1_code64_ppm = $&tc1_code64_ppm"
  echo "tc1_code127_ppm = $&tc1_code127_ppm"
  echo "tc2_code64_ppm_k2 = $&tc2_code64_ppm_k2"
  echo "drift_cold_code0_pct = $&drift_cold_code0_pct"
  echo "drift_hot_code0_pct = $&drift_hot_code0_pct"
  echo "drift_cold_code64_pct = $&drift_cold_code64_pct"
  echo "drift_hot_code64_pct = $&drift_hot_code64_pct"
  echo "drift_cold_code127_pct = $&drift_cold_code127_pct"
  echo "drift_hot_code127_pct = $&drift_hot_code127_pct"
  echo "tc_box_code0_ppm = $&tc_box_code0_ppm"
  echo "tc_box_code64_ppm = $&tc_box_code64_ppm"
  echo "tc_box_code127_ppm = $&tc_box_code127_ppm"
  echo "tc_box_ppm = $&tc_box_ppm"
  echo "step_pct = $&step_pct"
  echo "ires_ua = $&ires_ua"
  echo "ileak_na = $&ileak_na"
  echo "tap_error_lsb = $&tap_error_lsb"
else
  echo "rstring: fb is $&tap_error_lsb steps off its tap, no figures"
end
.endc
.end
