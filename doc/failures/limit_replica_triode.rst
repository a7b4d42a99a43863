Limiter replica in triode
=========================

The first limiter had the replica's drain on lim, against the sink, and the follower's gate on lim. The follower's source sits on the gate bank about 2 V above the substrate, so body effect raises its Vgs to about 1.0 V at 1.5 uA. With the pin shorted lim therefore had to rise to within 0.18 V to 0.32 V of vdda, where the replica was in triode and carried 0.21 to 0.24 of a unit in place of a quarter. In regulation its 3 V of Vsd made it carry 0.26 to 0.28 of a unit. The threshold rose from 1.6 times the bias current (in uA) to 1.7 to 1.9 times, and differently at each corner, so the shorted bench read 1.32 at slow_cold and 2.68 at fast_hot. Scaling the sink down to bring fast_hot to 2.5 would have left the slow_cold sink only 2% above the replica's regulated current. The replica now drains into an NMOS diode, and a halving NMOS mirror and a PMOS mirror in weak inversion copy its current onto lim. The replica then keeps 0.4 V to 0.7 V on its drain in both states, and the PMOS output sources its current up to 0.15 V under vdda. The figures come from design decks of the macro at typical, slow_cold and fast_hot, built from the shorted bench's netlist with a 1 Ohm short across the pin.
