Predict bench over its time budget
==================================

The first predict bench ran the three block decks at five fit points and the macro at two held-out points, and took 5 min 4 s of CPU time at typical (signoff sim of the predict bench), over its budget of about 5 minutes on one core. Each run of the mirror deck took 26.7 s of the 33 s of a fit point, most of it in the fine gate sweep, 2000 points of 2 uV around the coarse crossing. The coarse sweep added 1100 points of 1 mV.

The coarse sweep now steps 5 mV and the fine sweep 20 uV over 6 mV either side of the coarse crossing. At typical the mirror deck then runs in 13 s and reads the gate level, the bank's gm and both ratios as before, to seven digits for the first two, and the model bench prints the same I10 and I1 errors. The same deck serves the model bench, which gains the same 13 s at every corner. The predict bench now takes 242 s of CPU time at typical, with the same errors at the held-out points.
