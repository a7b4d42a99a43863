Plot points rounded to 10 ppm
=============================

The first temperature and supply plots against the fit took their transistor points from the dc bench, run with ``--at`` at typical. The error panel showed the model 5 ppm from the transistors at 27 C and 3.3 V, which is a fit point, where the model bench reads 0.2 ppm. The dc bench prints I10 with ngspice's echo, which keeps six digits, so 10.00095 uA came out as 10.0010 uA and every I10 point was rounded to 10 ppm.

The plots now take their points from the model bench, run with ``--at`` in the same way. Its macro deck is the dc bench's circuit and transient, and the bench prints I10 and I1 to seven digits, 1 ppm of I10.
