Bias bench at 125 C and a high supply
=====================================

The bias block's own bench has a second case that starts from a settled supply with every gate line at its zero-current value (uic). At ss and 125 C with 3.3 V or 3.6 V, and at sf and 125 C with 3.3 V, that case stops at 0.1 ns with "Timestep too small" on node vdda (run ``signoff sim benches/crossings.toml bias --corner ss_hot_low,sf_hot --at vdd=3.3,3.6``). The first case, a 10 us supply ramp from zero, runs at the same points, and so do the bench at 2.7 V and every bench of the macro at the crossings in ``runs/crossings.md``, including both start-up ramps.

Three changes to the bench were tried at ss, 125 C and 3.3 V, and none ran: a 1 TOhm shunt on every node (rshunt), a 2 ns largest timestep, and 10 pF of supply decoupling on vdda. Its cause is not found yet. The run stops within the first steps from the initial point that uic imposes, where the core's unlisted nodes start at 0 V under the full supply. No row reads the bias bench, and the start from zero current is also covered by the slowramp bench at every corner. The case stays in the bench, and this failure is recorded here until the zero-current start is set up another way.
