Limiter creep on partial shorts
===============================

After a 1 Ohm short in regulation I10 settles within 7.5 us to 10.5 us, but a pin resistance just under the threshold resistance R_th settles far more slowly, and at fast_hot I10 stays above 2.5 times its regulated value for tens of microseconds. The shorted bench (``signoff sim signoff/amris.toml shorted --samples 0`` at each corner) reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - R_th (kOhm)
     - Settling at 0.5 R_th / 0.9 R_th (us)
     - Above 2.5x at 1 Ohm / 0.5 R_th / 0.9 R_th (us)
   * - typical
     - 75.79
     - 18.0 / not settled in 100
     - 4.7 / 11.3 / 0.0
   * - slow_cold
     - 100.00
     - 21.0 / not settled in 100
     - 3.8 / 0.0 / 0.0
   * - fast_hot
     - 53.12
     - 13.6 / not settled in 100
     - 5.3 / 9.7 / 72.8

The pin sweep of ``make pins`` (``runs/pins.md``, 400 us after the step) gives the settling at 0.9 R_th as 125.7 us at typical, 154.3 us at slow_cold and 84.4 us at fast_hot, and 289.9 us at 0.95 R_th at slow_cold. A pin of exactly R_th at slow_cold (100 kOhm) has not settled after 400 us.

The cause is the drive of ``lim``. At 0.9 R_th the loop holds I10 only 11% above the threshold, so the halved replica current exceeds the sink by about 11%, and ``lim`` rises at about 25 mV/us at typical (some 13 nA into its 0.5 pF). It must rise from about 60 mV to within 0.16 V to 0.27 V of vdda before the follower lifts the gate bank. Meanwhile I10 sits at vref over the pin, which at 0.9 R_th at fast_hot is 2.51 times the regulated I10. Far under R_th the excess is large and ``lim`` slews fast, but the loop's own value is higher, so at 0.5 R_th at typical I10 first rises to 3.16 times its regulated value, 10 us after the step.

Row shorted_partial_settle (at most 50 us) misses at every corner, and row shorted_above (at most 10 us) at typical and fast_hot. The fix belongs to the limiter, which must hold a partial short faster (less swing on ``lim``, more current, or a smaller capacitor with a zero). The rows and their bounds stay as they are until it does.
