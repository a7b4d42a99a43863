Bias start-up false states
==========================

The first start-up sensed the core's NMOS gate line and switched off once that line rose, even when vbnc was still at zero and no current flowed through the cascoded core. Sensing the PMOS gate line without a cascode failed in the same way with vbpc dead. The start-up now senses a half unit on the PMOS gate line through its own cascode on vbpc, so it releases only when current really flows, and its kick drives both the NMOS gate line and vbnc.
