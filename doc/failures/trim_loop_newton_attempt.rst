Loop bench of the variant spent its time in a Newton attempt that never converged
=================================================================================

The variant's loop bench (``benches/trim_loop.spice``) took about 530 s at slow_cold in CI and 767 s in a run beside two others on this machine (``signoff sim signoff/amris_trim.toml trimloop --corner slow_cold --samples 0 -j 1``). With time stamps around each analysis, the power-up transient took 24 s and each ac analysis about 115 s. Before the dynamic gmin stepping that finds each operating point, ngspice first tries plain Newton iterations from the state that the transient left behind. That attempt ran out of iterations at every code and every corner (each run's log shows gmin stepping at all six ac analyses), and it took about 105 s of each analysis at slow_cold. With a 1 TOhm shunt on every node (``.option rshunt=1e12``) the same attempt failed within seconds, which points at the tap tree's nodes that only off switches hold at DC.

Dynamic gmin stepping clears the node voltages and the device states before it starts, so the operating points never depended on the power-up. The bench now sets ``.option noopiter``, which goes straight to gmin stepping, and runs no power-up. The sources carry only their DC levels, each code is still set with ``alterparam`` and ``reset``, and the regulation check on the kept operating point still rejects a dead point.

The bench now takes 65 s at slow_cold, 52 s at typical and 53 s at fast_hot. The phase and gain margins of the rows are unchanged to their printed digits (81.2508 deg and 19.4318 dB at typical, 83.1526 deg and 19.8331 dB at slow_cold, 78.4051 deg and 19.0565 dB at fast_hot), and so is every figure of codes 0 and 127. At fast_hot, code 64 reads 11.0330 uA in the string and 79.1279 deg where CI read 11.0337 uA and 79.1252 deg. Both points lie within the solver's tolerance (``reltol=1e-4``) of each other, and code 127 gives the worst margins at every corner. The two cold crossings that timed out in ``make crossings`` have not been run again.

Without the power-up the release fault ``trim_tail_dead`` took a different path at slow_cold. Codes 0 and 64 came to the dead point (fb at 4 nV) as before, but at code 127 dynamic gmin stepping failed, true gmin stepping and source stepping failed too, and ngspice's transient fallback had run for over 13 minutes when the run was stopped. The old bench took 574 s for the same corner and gave fb at 3.878 nV at code 0. Because the post rejects such a point at the first code anyway, the deck now stops after the first ac analysis whose fb lies more than 1% from vref. The fault's slow_cold run then takes 15 s and is rejected with the same fb, and typical and fast_hot are rejected as before (fb at 2.427 V and 2.617 V).
