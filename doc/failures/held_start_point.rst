Start-up from a held zero-current state
=======================================

The first start-up bench held the bias core's gate lines at their zero-current values with .ic while the initial point was solved, then released them on a settled supply. At typical the operating point with the held nodes did not converge, and ngspice fell back to a transient operating point that ignores .ic. The run then started with I10 already at 10 uA and reported a settling time of 0 us, which would have passed with a dead start-up. More iterations with gminsteps and srcsteps made typical converge, but slow_cold still failed, and those options also broke the plain operating point there. A run with uic and the bias nodes preset produced a 34 mA inrush at t = 0 from the uncharged loads.

The held run was replaced by the slowramp bench, in which vdda and vref ramp over 10 ms. The capacitive current of the PMOS lines is then a thousand times smaller than on the 10 us ramp, so only the start-up circuit can lift the bias. With the start-up kick disabled, I10 stays at zero to the end of that run at typical and slow_cold. The bench runs apart from the startup bench, because an oscillating loop (fault cc_wrong_fold) makes a 10 ms transient crawl and end with a timestep error.
