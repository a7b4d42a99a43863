Code edge at the pause of the trim search
=========================================

The trim search pauses its transient at the end of each trial, reads I10 and puts the next code on the pins. The first search gave each pin a 2 ns edge that started at the pause time itself. At typical the search stopped with "timestep too small" at exactly 70 us, the start of the fifth edge, with longest steps of both 50 ns and 20 ns, while the same deck had come through at slow_cold and fast_hot. A breakpoint that falls on the time at which the run was paused leaves ngspice a step of zero length.

Each edge now starts 10 ns after the last time point of the paused run, which the deck reads from the time vector. The settling of each trial is still read at the planned trial end, 10 us after the pause.
