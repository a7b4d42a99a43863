Limiter mirror in strong inversion
==================================

The halving NMOS mirror was redrawn as stacks of four 1 um / 10 um devices, to bring it into strong inversion and cut its share of the threshold's mismatch. The diode's gm fell and its gate area grew, which by a hand estimate puts a pole on the replica's drain near the limiter loop's crossover. With the pin shorted I10 rang at fast_hot (swings to 0.80, 1.05 and 0.99 of its final value), and the threshold rose by 2.0% to 2.7% at the three corners. The mirror was returned to its 4 um / 8 um devices, also because the bias block sets most of the threshold's spread (failure note "Limiter threshold spread set by the bias block"). The figures come from design decks of the macro at typical, slow_cold and fast_hot, built from the shorted bench's netlist with a 1 Ohm short across the pin.
