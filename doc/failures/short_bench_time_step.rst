Shorted bench settling and the time step
========================================

The shorted bench first ran ``tran 20n``, which holds every step to 20 ns, and took 85.7 s at slow_cold. With a largest step of 0.5 us it took about 30 s, but the settling after a power-up into the short moved from 9.85 us to 11.75 us and after a short in regulation from 10.30 us to 10.90 us. Both runs end at the same I10.

The waveforms (``shorted_early.txt``) show the cause. After a power-up into the short at slow_cold, I10 undershoots to 11.88 uA against a final 11.99 uA, and the 1% line lies at 11.87 uA, so a change of 0.1% in the undershoot moves the settling time by about 1 us. The 0.5 us step deepened the undershoot to 11.76 uA. The same deck at slow_cold gave these settling times after a power-up into the short and after a short in regulation:

.. list-table::
   :header-rows: 1

   * - Largest step
     - After power-up (us)
     - After a short (us)
     - Wall time (s)
   * - 20 ns, forced
     - 9.85
     - 10.30
     - 85.7
   * - 50 ns
     - 10.89
     - 10.32
     - 91.9
   * - 0.2 us
     - 11.25
     - 10.52
     - 42.0
   * - 0.5 us
     - 11.75
     - 10.90
     - 32.9
   * - 0.5 us, trtol=1
     - 11.17
     - 10.52
     - 51.4

The two 1 Ohm runs now take a largest step of 0.2 us and the partial shorts 0.5 us, where the settling times stay within 0.4 us of those at 50 ns. The whole bench takes 31.6 s at slow_cold (``signoff sim signoff/amris.toml shorted --corner slow_cold --samples 0``). Every settling time stays far inside the 20 us of row shorted_settle, and the spread above is that of a figure whose undershoot touches its own 1% line. The wall times were read from single runs beside one other ngspice run of the same worktree.

With the limiter's clamp and zero, three planted faults of the limiter (limit_sink_vbnc, limit_no_cap and the slow capacitor) stopped with "timestep too small" on vdda during the supply ramp at 0.2 us, so ``signoff run signoff/amris.toml`` could not show them caught, and its fault check failed. Every run of the bench now caps the step at 50 ns. On a copy of the project with each patch applied, ``signoff sim signoff/amris.toml shorted --corner typical,slow_cold,fast_hot --samples 0`` then ran at all three corners, and each fault missed its rows (5.70 for limit_sink_vbnc, 99.997 us of settling for limit_no_cap, 100 us of partial settling for the slow capacitor). The unpatched bench gives its rows within 0.05 us of the 0.2 us figures, and the three corners took 95 s on three threads beside a CI run.
