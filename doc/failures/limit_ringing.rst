Limiter ringing
===============

With no capacitor on lim, the limiter loop oscillated with the pin shorted (72% peak-to-peak in I10 at typical), because lim, the loop's only high-impedance node, had nothing but device capacitance. A 0.05 pF capacitor on lim still rang at typical and oscillated with 1.9% peak-to-peak at fast_hot. With 0.3 pF and 0.5 pF the loop settled within 11 us at the three corners and with 1 pF in 19 us at typical, and 0.5 pF of cap_cmim was kept, ten times the value at which it rings. The shorted bench's settling row catches the capacitor left out (fault limit_no_cap, 98 us at typical). The figures come from design decks of the macro at typical, slow_cold and fast_hot, built from the shorted bench's netlist with a 1 Ohm short across the pin.
