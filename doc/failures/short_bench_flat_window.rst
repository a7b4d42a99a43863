Shorted bench read a creeping limiter as settled
================================================

The first partial-short cases of the shorted bench judged I10 alone. At typical the pin stepped to 0.9 R_th (68.2 kOhm), and I10 rose within 1 us to 17.59 uA, the loop's own value of vref over the pin, and stayed there for the whole 100 us window, so the bench read a settling time of 0.96 us. The waveform of ``lim`` (``shorted_near.txt``) showed that the limiter had not acted yet. ``lim`` rose at about 25 mV/us, a net current of about 13 nA into its 0.5 pF, as the halved replica current just under R_th exceeds the sink by little, and it was still at 2.55 V, below the level at which the follower lifts the gate bank, 100 us after the step. In the pin sweep of ``make pins``, with a 400 us window, the same case settles 125.7 us after the step at 1.581 times the regulated I10, the limited value, so the flat I10 was not its final value.

The bench now takes the last 10 us of the window as the final value only if I10 moves by less than 0.1% and ``lim`` by less than 2 mV between the last two 10 us stretches, and if I10 ends within 1% of that value. Otherwise the case reads the whole window as its settling time, 100 us in the bench and 400 us in the pin sweep of ``make pins``. The same case now reads 100 us at typical, with ``lim`` moving by 250 mV over the last 10 us. A limiter that creeps more slowly than 2 mV in 10 us would still pass unseen, and it would take more than 1 ms to reach the follower.
