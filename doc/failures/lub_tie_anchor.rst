LU.b search bounded from a point off the tie
============================================

``layout/rules.py`` measures LU.b by growing the substrate ties by a radius until they cover an N+ area, and finds the smallest such radius by bisection. The bisection starts from an upper bound, the distance from the area's farthest box corner to one tie point. That point was the centre of the nearest tie's bounding box. For a ring tie the centre lies in the ring's hole, off the tie, so the bound could be far below the true distance, and the bisection then returned the bound itself. A 60 um ptap ring with a 1 um N+ square at its centre read 0.709 um and passed, where the true distance is 29.0 um. The LU.b tests did not notice, and they also passed with a contacted N+ area or a P+ area inside an NWell counted as a tie.

The bound now comes from the tie vertex, hull or hole, that gives the smallest bound, so it is always taken from a point on a tie. Before the bisection the script grows the ties by the bound and stops with an error if any part of the area stays uncovered, so a wrong bound can no longer pass as a small figure. The ring case now reads 29.0 um and fails. On the drawn core the worst LU.b figure went from 8.802 um to 8.803 um, within the 5 nm tolerance of the search, against the 20 um limit.

New pytest cases hold an N+ square at the centre of a 40 um and a 60 um ring, N+ areas near the sides of a 60 um ring, a contacted N+ area far from the only tie and a contacted P+ area inside an NWell beside an N+ area. The ring centre and near-side cases are also run through the whole script. Each slip was put back in a throw-away copy of the script (box-centre anchor, any contacted active as a tie, P+ inside an NWell as a tie, no cover check), and every copy failed at least one of the new cases.
