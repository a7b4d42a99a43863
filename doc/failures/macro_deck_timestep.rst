Model macro deck on a coarse time step
======================================

The macro deck of the model bench ran ``tran 20n 200u``, so every run took at least 10000 steps, and at slow_cold the deck took 63 s of the model bench's 78 s. Only the average of the last 10 us is read. With a 0.5 us step the deck ran in 7 s at slow_cold and printed the same I10, I1, resistor voltage and gate level to seven digits, and the predict bench at typical fell from 124 s to 58 s.

In the 30 mismatch samples at slow_cold of ``make yield`` (``signoff sim signoff/amris.toml model --corner typical,slow_cold,fast_hot --samples 30 -j 2``), samples 1, 11 and 16 then stopped with "Timestep too small" on node vdda near 8.75 us, inside the 10 us supply ramp, and a 0.2 us step stopped sample 1 in the same place. The failed transient printed I10 as 0, and the model bench failed on the ngspice error. With a 0.1 us step all 30 samples ran (about 16 s each), the three that had stopped gave the same seven digits as with 20 ns, and the other 27 the same as with 0.5 us. The deck now steps 0.1 us, and the model bench takes 37 s at slow_cold and the predict bench 71 s at typical.

With the limiter's clamp merged, 3 of the 30 slow_cold samples stopped in the same way at 0.1 us (``model/yield_estimate.py --jobs 5``), so the deck now caps its step at 50 ns (the failure note "Supply ramp stopped on the time step with longer steps").
