Code sweep at slow_cold found no operating point
================================================

The code sweep steps all 128 codes in one dc sweep, each code from the last one's solution. Its first runs used ngspice's default iteration limit for a sweep point. At slow_cold with vdda at 3.6 V a sweep took four minutes, and at slow_cold at 2.7 V it had not finished after 14 minutes. With 500 iterations a point and KLU, the sweep at 3.6 V took 33 s, but at 2.7 V the first point failed through gmin and source stepping ("Transient op failed, timestep too small"), with singular-matrix warnings on nets of the extracted core.

A sweep over time, one code a microsecond after the power-up, took six minutes a corner at typical and read steps of 0.14% where the dc sweep read 0.184%, because the loop had not settled to 0.01% in a microsecond.

The dc sweep now gives every node a 1 TOhm shunt, which lets KLU find the first point, and steps the codes in Gray order, so that one level shifter flips at each step. That sweep took six minutes at slow_cold at 2.7 V, where a change of code cost about 1500 iterations, and in CI it ran last and held up the end of the run by three minutes. The changing bit now ramps over the quarter-code points up to the next code, which brought a change of code to about 55 iterations and the sweep at slow_cold to under a minute, with I10 at every code the same to 0.02 ppm over the first 16 codes. Its I10 at codes 0 and 127 agrees with the first sweep's to 0.01%.
