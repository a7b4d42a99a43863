Level shifter latch open without vddd
=====================================

The first level shifter was a cross-coupled PMOS pair on vdda with two wide NMOS pull-downs driven from vddd. With vdda up and vddd still at 0 V, both pull-downs are off, so the low side of the latch is held by nothing and floats near 2 V. Both output buffers then conduct. Runs of the shifter alone, on decks written for this study and not kept, with vddd held at 0 V for 20 us after vdda gave 22 uA to 162 uA of supply current per shifter over the process corners, -40 C to 125 C and 2.7 V to 3.6 V, and the variant holds seven shifters.

A pair of cross-coupled NMOS keepers, 0.5 um by 5 um, now closes the latch on vdda alone. The outputs are then full rail and complementary without vddd, and the current falls to 0.01 nA to 1.2 nA per shifter. The keepers are long so that a flip hardly has to fight them: in the same runs, with them the shifter still flips at ss, -40 C and vdda 3.6 V from a vddd of 0.78 V (0.73 V without), against the 1.08 V of the lowest corner.
