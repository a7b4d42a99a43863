OTA output range at fast_hot
============================

The first OTA reached only 0.085 V above vdda - 0.8 V at fast_hot, where its gain fell by 6 dB. Two causes added up. The folding sources (10 um / 12 um at 2.5 uA) needed 0.38 V of saturation voltage at 125 C, because the bias current is PTAT and reaches 1.44 uA there. The first bias also set vbpc with a plain diode, whose drop stayed near 1.17 V at every corner while the folding cascode's Vsg fell by 0.3 V from cold to hot, so the folding nodes sat 0.48 V below vdda at fast_hot.

The folding sources were widened to 16 um / 8 um and their vbp reference to 6.4 um / 8 um. vbpc now comes from a replica of the folding cascode at its own current density, below an rppd drop that carries the core current. That drop is PTAT like the folding sources' saturation voltage, so their Vsd keeps about 0.09 V above saturation at every corner. The headroom row was also set against the gate-bank level of a real output unit (0.96 V below vdda at fast_hot) instead of the fixed vdda - 0.8 V. The OTA bench then gave 0.51 V, 0.68 V and 0.36 V at typical, slow_cold and fast_hot against the 0.3 V row.
