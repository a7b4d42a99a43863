Loop bench of the variant at a dead operating point
===================================================

The variant's loop bench powers the macro up with a transient and then takes the operating point for the AC runs. The first version read 0 A in the string and 0 V on fb at all three codes. Its sources were PWL ramps with no DC value, and ngspice gives an operating point the PWL value at t = 0, so the supply, vddd and the code pins were all at 0 V. The bench's own check rejected the point (fb more than 1% from vref, bias current outside its window), so no margin was reported. Every source of the bench now carries its final level as its DC value, and the operating point found from the powered state regulates (fb at 1.20012 V at typical).

An operating point at a new temperature, started from the powered state of the trim search, was also tried for the trim bench's held-code measurements. At 27 C it fell back to a transient operating point, stopped on the time step and took six minutes, so the held codes are measured after a power-up at each temperature instead.
