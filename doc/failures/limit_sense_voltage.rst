Limiter comparing the replica's voltage on rppd
===============================================

The first limiter with its threshold from vref drove the replica's current into a 6.2 MOhm rppd string and compared the string's top with vref in an NMOS pair, whose PMOS mirror drove ``lim`` against the 0.2 pF and 1 MOhm network. With the pin shorted the loop did not settle. I10 swung between about 10 uA and 22 uA with a period of about 19 us at typical, and the shorted bench read its settling as 97.5 us at typical, 97.3 us at slow_cold and 98.5 us at fast_hot.

The string's capacitance to the substrate (about 0.1 fF per um2 and 0.025 fF per um of edge, about 1.1 pF for 6.2 MOhm at 0.5 um width) gives its top a time constant of about 3.5 us. The replica's transconductance times the string's resistance is vref / (ratio n Ut), about 20 in weak inversion, whatever the sizes, so the loop carries that gain through a pole at about 45 kHz in front of the integrator on ``lim``, and a 0.1 uA tail cannot slew ``lim`` fast enough to follow it. A dominant pole slow enough to cover it needed about 16 pF on ``lim``, which the tail would then slew at 6 mV/us.

The string now sits in a separate loop that holds its top at vref and sinks vref over the string from ``lim`` through a long NMOS device. That loop carries no signal when the pin is shorted, so its slow node is outside the limiter loop, and the replica's current meets the sink directly on ``lim``. The figures come from the shorted bench (``signoff sim signoff/amris.toml shorted --corner CORNER --samples 0``) on that limiter.
