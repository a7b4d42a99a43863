Code sweep at slow_cold found no operating point
================================================

The code sweep steps all 128 codes in one dc sweep, each code from the last one's solution. Its first runs used ngspice's default iteration limit for a sweep point. At slow_cold with vdda at 3.6 V a sweep took four minutes, and at slow_cold at 2.7 V it had not finished after 14 minutes. With 500 iterations a point and KLU, the sweep at 3.6 V took 33 s, but at 2.7 V the first point failed through gmin and source stepping ("Transient op failed, timestep too small"), with singular-matrix warnings on nets of the extracted core.

A sweep over time, one code a microsecond after the power-up, took six minutes a corner at typical and read steps of 0.14% where the dc sweep read 0.184%, because the loop had not settled to 0.01% in a microsecond.

The dc sweep now gives every node a 1 TOhm shunt, which lets KLU find the first point, and steps the codes in Gray order, so that one level shifter flips at each step. It takes 32 s to 39 s at typical, fast_hot and slow_cold with vdda at 3.6 V, and six to seven minutes at slow_cold at 2.7 V, where a change of code costs about 1500 iterations. In the first whole CI run it started after the trim search's 30 samples and held up the end of the run by three minutes.

Ramping the changing bit over points between two codes cut a change of code at slow_cold to about 55 iterations, but the iterations at the other corners then hung on where the ramp's points fell. With the bit half-way on the middle point, the sweep at fast_hot took 12 minutes, and with eighths of a code it took over nine minutes at typical. The sweep now takes three points between two codes, and the bit stops half-way on the middle one below 0 C and moves at once above it. That took 74 s to 85 s at each corner in CI, with I10 at every code as before and the weak pull-downs, exchanged select lines and exchanged leaf taps of the planted faults still caught.
