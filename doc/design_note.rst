Amris design note
=================

Why 3.3 V devices
-----------------

Amris runs from a 2.7 V to 3.6 V analog supply, which is above the rating of the kit's 1.2 V core devices, so every transistor is an sg13_hv device. These devices also give the headroom that the stacks need under the 1.2 V reference.

The resistor node sits at the reference, 1.2 V above ground, so the reference branch has only vdda - 1.2 V for a PMOS unit and its cascode. At the lowest supply this is 1.5 V. A unit with 0.37 V of overdrive needs about 0.45 V of drain-source voltage and its cascode about 0.2 V, so 0.85 V of the 1.5 V is left as margin. The outputs are quoted up to vdda - 0.75 V for the same reason. A thin-oxide device would have a lower threshold and would save little headroom, because the overdrive of the units is set by matching and not by the threshold.

The OTA's NMOS pair takes its inputs at 1.2 V. The pair's gate-source voltage and its rppd degeneration leave about 0.24 V for the tail source at slow_cold, where the thresholds are highest. At fast_hot the thresholds drop by about 0.2 V, which moves the tail up and the gate bank towards vdda, and the OTA's output range must then reach vdda - 0.5 V. The 3.3 V devices tolerate the full supply across any single device, so no node needs protecting during power-up or with the resistor pin shorted.

Why a MIM compensation capacitor
--------------------------------

The compensation capacitor sits between the output-side folding node (about vdda - 0.4 V) and the resistor node (1.2 V). The voltage across it therefore changes with the supply from about 1.1 V to 2.0 V, and it is near zero during power-up. A MOS capacitor built from a gate changes its value by a large factor between accumulation, depletion and inversion, and its value follows that bias. The loop's crossover is about gm1 / (2 pi Cc), and the gain margin depends on the pole pair that Cc forms with the folding node, so a capacitor that moves with the supply would move both margins with it.

The kit's cap_cmim is a metal-insulator-metal capacitor of 1.5 fF/um2 with no voltage dependence and a temperature coefficient of a few ppm/K. Its spread over the corners is plus or minus 10%, which the loop bench covers at slow_cold and fast_hot. The top plate is connected to the folding node and the bottom plate, whose parasitic capacitance to the substrate is larger, to the resistor node, where the 5 pF of the pin already dominates.

Layout of the core
------------------

The drawn core is one cell, ``amris_core``, written by ``layout/amris_core.py`` from the kit's PCells. The unit array (``layout/unit_array.py``) lies along the bottom, the OTA with Cc (``layout/ota.py``) along the top, and a channel of Metal4 tracks between them carries every net from one block to the other and each port out to the left edge, where it is labelled. The core measures 151.6 um by 144.9 um (21967 um2, from ``make layout``), and its picture is ``doc/amris_core_layout.png`` (``layout/plot.py``).

The 42 units and a dummy at each row end stand in two rows of 23 in one NWell, inside an ntap ring on vdda. Each unit is two 3 um / 7 um devices that share their middle diffusion. The pattern string at the top of ``layout/unit_array.py`` places I1's two units at the centre of the rows and alternates reference (R) and I10 (T) units so that every column holds one of each. The reference, I10 and I1 groups then share one centroid, and ``make layout`` prints each group's distance from the array's centre (0.000 um for all three). The three cascodes stand beside the units in the same orientation, with the same 2 um fingers.

In the OTA, the pair is ten 10 um / 2 um fingers in the order D A B B A A B B A D, with the dummies on vssa, and the tail stands beside it. The NMOS mirror stack and the pair each sit in a ptap ring on vssa. Each 350 um degeneration resistor is ten 35 um rppd segments in series, and the two chains stand side by side. The folding cascodes form two aligned rows of 16 fingers under one NWell with the folding sources above them. Cc is one 57.7 um square cap_cmim whose top plate reaches ``fold`` through TopVia1.

``layout/rules.py`` measures the latch-up rule LU.b and the wide-metal spacing on the GDS, and ``make test`` runs it on the core. The farthest point of any N+ area from a substrate tie is 8.8 um, against 20 um.
