Trim variant power-up stopped on the time step
==============================================

The first trim bench ramped vddd and the code pins together with vdda over 10 us. With longest steps of 20 ns to 200 ns every power-up stopped with "timestep too small" near 4 us at typical, and only steps of 10 ns came through. The saved waveforms showed why. While vddd was below 0.5 V no level shifter input could turn on its pull-down, so each shifter's latch came up from its cross-coupled pair alone, and the run stopped where one latch crossed its balance point (both sides at 0.70 V with vdda at 1.33 V). The same run with the shifters replaced by ideal ones, or with the tap tree removed, came through, so the crossing only stopped the run with the tree loading the latches.

The benches now raise vddd and the code pins in 100 ns, before vdda ramps, which is the order a tester applies them and the order the datasheet gives. The latches then follow their inputs as vdda rises.

With that order, steps of 200 ns still stopped at -40 C at 5.9 us, where the bias start-up lifts the NMOS gate line of the bias core from 0.08 V to 0.5 V in about 0.6 us. Steps of 100 ns, 50 ns and 20 ns came through. A supply ramp of 500 PWL points, meant to hold the steps to 20 ns during the ramp alone, made ngspice restart with 3.5 ns steps after every point and took 53 s for the power-up instead of 20 s. The trim benches now run with a longest step of 50 ns and run the whole deck again at 20 ns and then 10 ns if it stops on the time step. Each retry is printed in the bench's log.

In the first whole ``signoff run signoff/amris_trim.toml``, mismatch sample 12 at slow_cold stopped on the time step at 50 ns, at 100.005 us, between a pause and the next code edge. The retry at 20 ns came through and printed every figure, but the bench had echoed ngspice's error line while it announced the retry, and signoff voids a run whose output holds an ngspice error, so row trim_sigma had one sample without a value. The stopped run's log is now kept beside the good one as ``trim_50ns.log`` and the retry is announced in the bench's own words. In the second whole run the same sample stopped and came through again at 20 ns (code 9, I10 9.947 uA), and all 30 samples gave their figures. The pytest cases of ``tests/test_trim.py`` run the retry on stand-in logs: a deck stopped at every step fails, and another ngspice error is not run again.
