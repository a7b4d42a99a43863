Bias start-up dead after a power cycle at -40 C
===============================================

Every start-up bench began with all nodes at 0 V. With the macro regulating, vdda taken to 0 V in 1 us, held there for 20 us and ramped back in 10 us, I10 stayed at 2e-5 uA at slow_cold to the end of the run (``signoff sim signoff/amris.toml powercycle --corner slow_cold`` on a copy without the fix), and design decks of the same cycle (not committed) showed the same at tt and ff at -40 C and 2.7 V. At ss, -40 C, 3.6 V I10 came back after 22.6 us, over the 20 us limit. The variant did the same with its trimmed code held, and ended the trimsettle run at 1.6e-5 uA at slow_cold.

The start-up pull-down chain, an NMOS with its gate on vdda over three 0.3 um / 10 um diodes, keeps its operating charge through the power-down, because every device around its inner nodes is off, so su3 stays at 1.7 V. The sense node ``su`` had capacitance to vdda alone (the kick gates and the sense cascode's drain in the vdda well), so the returning supply carried it up with vdda and the kick devices never turned on. With su3 already high, the chain could not pull ``su`` down, and at -40 C it conducts under 1 pA, so that would take milliseconds. From 0 V su3 starts low, the chain draws ``su`` into it, and the kick fires, which is the only case that the startup and slowramp benches ran.

The first attempt replaced the chain by long PMOS devices with their gates on vssa, which pull ``su`` down to a threshold whatever charge their inner nodes keep. Six 0.3 um / 100 um devices in an NWell on ``su`` restarted in 1.4 us at slow_cold but stopped on the time step in the power-cycle run at fast_hot. Three 0.3 um / 200 um devices in the same well passed that run, but stopped on the time step in the bias bench's start from the zero-current state at typical, fast_hot and the four cold crossings ff_cold_high, ff_cold_low, sf_cold and fs_cold.

The second attempt put those three devices in the vdda well. The bias bench then passed, and the chain drew 0.036 uA to 0.080 uA once the core ran (0.080 uA at ff, -40 C, 3.6 V), but the body effect held ``su`` above about 1.7 V at slow_cold, so the kick fired late and the core started abruptly. The power-cycle run with 1 us at 0 V stopped on the time step at slow_cold and at tt, -40 C, 2.7 V, and with 20 us at 0 V at ff, -40 C, 2.7 V. Kick devices four times longer left the first of these stopping on the time step.

The third attempt kept the chain and gave ``su`` a cap_cmim to vssa. The returning supply then leaves ``su`` near its power-down level of 0.3 V to 0.4 V, and the chain's top device, once vdda passes its threshold, shares su3's charge into the capacitor instead of holding ``su`` up. Over the four cold cases above, 20 us at 0 V:

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Settling after the return
   * - none
     - never at the three 2.7 V cases, 22.6 us at 3.6 V
   * - 1.2 um square, about 2 fF
     - never at the three 2.7 V cases, time-step stop at 3.6 V
   * - 2 um square
     - 4.9 us to 7.1 us
   * - 3 um square
     - 1.0 us to 3.9 us
   * - 7 um square, about 75 fF (chosen)
     - 0.47 us to 3.3 us

The capacitor is 7 um square, over ten times the smallest that restarts. With it, design decks of the same cycle (not committed) took the supply to other levels and times at the four cold cases, and to 0 V also at typical and fast_hot. I10 came back within 1% of its earlier value 0.4 us to 2.9 us after dips to 0.8 V, 1.2 V, 1.5 V, 1.8 V and 2.1 V for 20 us, 0.4 us to 3.3 us after 1 us, 20 us and 1 ms at 0 V, and 0.7 us to 3.0 us after a 100 us fall and 100 us at 0 V. With a return ramp of 1 ms it was back inside that band at least 240 us before the ramp ended. The rows powercycle_settle and powercycle_final hold the 20 us case at the three corners, trim_cycle_settle and trim_cycle_final hold it for the variant, and the fault startup_no_hold leaves the capacitor out.

The bias bench's start from the zero-current state sets its nodes with ``uic``. With the capacitor and ``su`` starting at 0 V to 0.5 V, that run stopped on the time step at typical and at ff, -40 C, 3.6 V, so ``su`` and the capacitor's inner node now start at 1.2 V. At ss, -40 C, 3.6 V, a power-up into a shorted pin settles in 19.3 us with the capacitor and in 17.6 us without it (the shorted bench on a copy without it), under the 20 us of row shorted_settle both times.
