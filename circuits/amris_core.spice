* amris_core regulation loop and mirrors
.subckt amris_core vdda vssa vref fb res i10 i1 gate vbn vbnc vbp vbpc vbpo

* error amplifier, resistor node on the diode side
XOTA vdda vssa fb vref gate fold vbn vbnc vbp vbpc amris_ota

* indirect compensation into the output-side folding node
* 5 pF of MIM, top plate on fold, bottom plate and its substrate load on res
XCC fold res cap_cmim w=57.7u l=57.7u

* reference device and output mirrors on one gate bank
XOUT vdda gate vbpo res amris_output
XMIR vdda gate vbpo i10 i1 amris_mirror
.ends amris_core
