* amris_trim bias-current generator with an on-chip trimmed resistor
.subckt amris_trim vdda vssa vddd vref i10 i1 trim0 trim1 trim2 trim3 trim4 trim5 trim6
XBIAS vdda vssa vbn vbnc vbp vbpc vbpo amris_bias

* the string's top takes the reference current, the selected tap is sensed
XCORE vdda vssa vref fb res i10 i1 gate vbn vbnc vbp vbpc vbpo amris_core
XRT vdda vssa vddd res fb trim0 trim1 trim2 trim3 trim4 trim5 trim6 amris_rtrim
.ends amris_trim
