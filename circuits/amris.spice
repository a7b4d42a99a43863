* amris bias-current generator macro
.subckt amris vdda vssa vref rext i10 i1
XBIAS vdda vssa vbn vbnc vbp vbpc vbpo amris_bias

* fb joins res at the pin
XCORE vdda vssa vref rext rext i10 i1 gate vbn vbnc vbp vbpc vbpo amris_core

* outside the drawn core, beside the bias block
XLIM vdda vssa gate vbn vref amris_limit
.ends amris
