Limiter narrow replica
======================

A replica of two 0.75 um / 7 um devices in series carried 0.263 (fast_hot) to 0.281 (slow_cold) of an output unit's current in place of 0.25, with its drain held near 0.6 V by the NMOS diode. A cascode on vbpo did not change this, so the error came from the narrow channel and not from the drain voltage. The replica is now eight 3 um / 7 um devices in series, the unit's own width at four times its length, and carries 0.252 to 0.253 of a unit at the three corners, in regulation and with the pin shorted. The figures come from design decks of the macro at typical, slow_cold and fast_hot, built from the shorted bench's netlist with a 1 Ohm short across the pin.
