Tap tree well leakage into the string
=====================================

The first tap tree used PMOS switches 4 um wide beside the 2 um NMOS, sized for equal on-resistance. Each PMOS sits in an NWell on vdda, and its drain and source junctions leak from that well into the node they touch. A tap node is a node of the string, so the leak enters the current path, where the tree was meant to carry nothing but the OTA's gate current. The string bench (``benches/rstring.spice``, 10 uA forced into the top, op from -40 C to 125 C at codes 0, 64 and 127) read the current at the string's foot off 10 uA by up to 9.8 nA at typical, 6.6 nA at slow_cold and 15.4 nA at fast_hot, and the residual TC box rose to 27.9, 33.7 and 46.1 ppm/K against 21.9, 33.7 and 36.9 ppm/K for the resistors alone. At fast_hot the leak was 0.15% of the current, most of a trim step, and it grows with temperature, so it tilts the TC that the rhigh share sets.

The PMOS carries nothing in regulation: the tap sits at 1.2 V to 1.55 V, where the NMOS passes it. It only helps a tap near vdda during power-up. It is now 1 um wide, and the same bench in ``signoff run signoff/amris_trim.toml`` reads 2.5 nA, 1.6 nA and 3.9 nA of leak and a box of 23.4, 33.7 and 39.2 ppm/K at typical, slow_cold and fast_hot. The row ``string_tc`` holds the box to 60 ppm/K at each corner, and the bench prints the leak as ``ileak_na``.
