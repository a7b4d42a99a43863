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
