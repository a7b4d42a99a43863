Amris model block bench: OTA gain and offset
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply and reference
Vdda vdda 0 {vdd}
Vref vref 0 {vref}

* bias and core, loop broken at fb
* The reference units and the outputs sink into held nodes, so the OTA output sees only the gate bank.
Xbias vdda 0 vbn vbnc vbp vbpc vbpo amris_bias
Xcore vdda 0 vref fb res i10 i1 bank vbn vbnc vbp vbpc vbpo amris_core
Vres res 0 {vref}
Vout10 i10 0 {vref}
Vout1 i1 0 {vref}

* servo that holds the OTA output near a set level
* A gain of 0.1 keeps the output within 0.2 V of the level for offsets up to 20 mV, far beyond
* the 6 mV seen under mismatch, and still resolves the 1 uV that the gain reading needs.
Vlevel level vdda -1
Eservo fb vref level bank 0.1

.option reltol=1e-6 vntol=1e-10

.control
* output at the level and 0.1 V either side, in one plot so that nothing is rounded
* The sweep starts 0.2 V above the level and its first points are not read, because the
* starting point can fall back to a transient operating point that has not settled.
dc vlevel -0.8 -1.2 -0.05
let vin = v(fb) - v(vref)
let out = v(bank) - v(level)
let gate = v(bank)
let ota_gain = (gate[2] - gate[6]) / (vin[2] - vin[6])
let ota_gain_upper = (gate[2] - gate[4]) / (vin[2] - vin[4])
let ota_gain_lower = (gate[4] - gate[6]) / (vin[4] - vin[6])
let ota_offset_uv = (vin[4] - out[4] / ota_gain) * 1e6
let ota_out0_v = out[4]
let ota_level_v = v(level)[4]
print ota_offset_uv ota_gain ota_gain_upper ota_gain_lower ota_out0_v ota_level_v

* check the bias at the level
op
let ota_ibias_ua = @n.xbias.xmn1.nsg13_hv_nmos[ids] * 1e6
print ota_ibias_ua
.endc
.end
