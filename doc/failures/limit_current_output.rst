Limiter with a current output
=============================

A limiter whose replica drains straight onto lim against the sink, with an NMOS common-source stage and a 1:4 PMOS mirror that pushes current into the gate bank, avoids both mirrors in the threshold path. It oscillated with the pin shorted: a relaxation cycle of about 6.7 us between I10 at 2.7 times its value and zero at typical. The gate bank is a high-impedance node of about 6 pF while the OTA pulls it down, so the loop had two integrating nodes (lim and the gate bank), and with the replica's transconductance near 1 uS a zero in series with the lim capacitor would have needed tens of pF by a hand estimate. The NMOS follower was kept, because its source makes the gate bank a low-impedance node while the limiter acts and leaves lim the only dominant pole. The figures come from design decks of the macro at typical, built from the shorted bench's netlist with a 1 Ohm short across the pin.
