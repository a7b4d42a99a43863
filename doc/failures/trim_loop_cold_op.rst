Loop bench of the variant timed out at two cold crossings
=========================================================

In the trim part of ``make crossings``, run beside CI with 12 or more ngspice processes on 8 cores, the loop bench (``benches/trim_loop.spice``) did not finish within signoff's 30 minutes at ff_cold_low and sf_cold, so ``runs/crossings.md`` lists their phase and gain margins as misses with no figure. The other ten crossings gave 78.1 deg to 83.2 deg and 18.9 dB to 19.9 dB.

The logs show where the time goes. Each ``ac`` analysis computes its own operating point, and at the cold crossings that solution does not start from the operating point just found after the power-up: ngspice falls back to dynamic gmin stepping six to nine times in one run (``grep "gmin stepping completed"`` in the run logs), and during the stepping the rppd models warn that their terminal voltages pass vmax. The run at ss_cold_high stepped nine times too and finished, so the time of a run hangs on how hard each search is and on the load of the machine. At the three corners of ``signoff run signoff/amris_trim.toml`` the same bench finishes (slow_cold included), so the rows are measured; the crossings are runs outside CI.

The separate ``op`` before the two ``ac`` analyses searched a third time for the same point. It is gone: the bench sets ``keepopinfo`` and reads the operating point check from the point that the first ``ac`` solves, so each code costs two searches instead of three. At slow_cold the bench took 529 s instead of 690 s (``signoff sim signoff/amris_trim.toml trimloop --corner slow_cold --samples 0``, with the other workers' runs on the machine) and gave the same 83.153 deg and 19.833 dB.

The failure note "Loop bench of the variant spent its time in a Newton attempt that never converged" gives the later fix: the time went into a plain Newton attempt before each gmin stepping, which ``.option noopiter`` now skips, and the bench takes about a minute at slow_cold. In the next ``make crossings``, made after the bias block's start-up hold capacitor was added, the two crossings finished in 37 s and 48 s and gave 79.9 deg and 18.9 dB at ff_cold_low and 81.7 deg and 19.5 dB at sf_cold.
