Sampled short bench stalled on the ramp
=======================================

The sampled shorted-pin bench first ran ``tran 0.1u 38u``. At slow_cold two of the 30 mismatch samples (27 and 29) stopped with "timestep too small" on vdda 8.8 us into the supply ramp, and with a step cap of 0.2 us samples 4 and 29 stopped at 7.5 us. A cap of 50 ns runs all three of those samples and every sample of the three corners, at about 11 s a run at slow_cold. A failed run leaves its rows unmeasured, so the cap is part of the bench. The runs were ``signoff sim signoff/amris.toml shortsample --corner slow_cold --samples 30 -j 2`` and single reruns of the failed samples' decks.
