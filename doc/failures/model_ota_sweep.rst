OTA offset from an input sweep on the extracted core
====================================================

The model's first OTA deck swept the input from -30 mV to 30 mV and then finely around the crossing, as the OTA bench does on the OTA's own schematic, with reltol=1e-6, vntol=1e-10 and abstol=1e-16. On the extracted core the starting point of every sweep failed gmin and source stepping and fell back to a transient operating point, and at typical one sweep stopped with "timestep too small" after 413 s. With reltol=1e-5 the sweeps ran in 56 s, but the derivative at the crossing read a gain of 5e7, which is noise between neighbouring points 10 nV apart.

The deck now holds the OTA output near 1 V below vdda with a servo from the output back to the fb input, and steps that level by 0.1 V either side in one dc sweep. Gain is the chord over the 0.2 V, and the offset is the input at the middle point corrected to the level. At typical the deck gives 1.79e5 (105.0 dB) and 117.7 uV in 3 s, against 105.3 dB and 116.7 uV from the OTA bench on the OTA's schematic at its own gate level.

A three-point sweep from 0.1 V below the level still failed at slow_cold. Its first point came from a transient operating point that had not settled, with the gate 0.24 V above the level that the servo asked for, and the chord read a gain of -18. The sweep now starts 0.2 V above the level and reads only later points, and the deck prints the chords above and below the level. The model bench fails when they differ by more than 1.5 times or either is negative. At slow_cold the two chords are now 1.85e5 and 1.83e5, and the offset is -15.3 uV.

The echo lines of the first decks printed six digits, which rounded the mirror ratios to exactly 1 and the transistors' I10 to 10 nA. Every figure of the decks is now printed with ngspice's print command at ten digits.

The servo first had a gain of 0.01, which holds the output within 0.2 V of the level only for offsets up to 2 mV. Under mismatch the OTA offset reaches 6 mV, and ``make yield`` lost 7 of its 90 mismatch runs because the output sat 0.4 V to 0.6 V from the level, near the top of its range, and the two chords differed by up to 25 times. With a servo gain of 0.1 the output stays within 0.06 V of the level. On the runs that had failed (typical samples 6 and 12) the chords now agree within 3% and the offsets read -4.24 mV and -5.67 mV, and without mismatch at typical the gain and offset move by 0.2% and 0.02 uV.
