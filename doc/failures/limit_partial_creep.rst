Limiter creep on partial shorts
===============================

A pin resistance just below the threshold resistance settled slowly: at typical a step of the pin to 68.2 kOhm (0.9 R_th) had not moved I10 55 us later. Near the threshold the halved replica exceeds the sink by about 0.007 uA, and lim had to swing 2.4 V, from near vssa to the follower's turn-on 0.2 V under vdda, into 0.5 pF. An NMOS clamp from vdda now holds lim one Vgs under vdda in regulation (1.04 V to 1.09 V), where the follower still sees -0.1 V to 0.1 V of Vgs, so lim swings only 0.8 V to 0.94 V. With the clamp and 0.5 pF the same step settled in 42 us. A plain 0.2 pF capacitor then settled it in 19 us but rang with the pin shorted (a dip to 0.84 of the final value and three more swings at typical), so 0.2 pF now sits behind about 1 MOhm of rhigh, whose zero offsets the gate bank's pole. The same step then settles in 23 us at typical and 33 us at slow_cold, the slowest case. The figures come from design decks of the macro at typical, slow_cold and fast_hot, built from the shorted bench's netlist with the pin stepped from 120 kOhm to 1 Ohm, 0.5 R_th and 0.9 R_th.
