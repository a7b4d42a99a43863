Supply ramp stopped on the time step with longer steps
=======================================================

To cut CI time, the dc, start-up and line benches were given steps of up to 0.1 us in place of a forced 20 ns, and the slow-ramp bench steps of up to 5 us in place of 1 us. At typical and at single runs of slow_cold and fast_hot the figures agreed with the 20 ns runs to their printed digits. With the limiter's clamp merged, sample 27 of the dc bench's 30 mismatch samples at slow_cold (``signoff sim signoff/amris.toml dc --corner slow_cold --samples 30``) stopped with "timestep too small" on vdda at 8.79 us, inside the 10 us supply ramp where the bias starts at -40 C, and the slow-ramp bench stopped the same way at slow_cold at 5.74 ms. The model's macro deck at 0.1 us stopped in 3 of its 30 slow_cold samples of ``make yield``.

The dc, start-up and macro decks now cap the step at 50 ns, as the sampled shorted bench does, and the slow-ramp bench is back at 1 us. At 50 ns all 30 dc samples at slow_cold ran and gave the sigmas of the 20 ns runs (0.2718% for I10 and 0.3583% for I1). The line bench keeps 0.1 us. It runs no samples, and at the three corners its figures agree with the 20 ns runs.
