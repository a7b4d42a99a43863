Limiter sink slow at power-up
=============================

The amplifier that holds the limiter's string at vref has its dominant pole on ``drive``, the gate of the sink device, from a 1 pF cap_cmim. With that capacitor to vssa, ``drive`` started at ground at power-up and rose at the tail's 0.1 uA over 1 pF, about 0.07 V/us, so the sink reached its 2.2 V gate level only about 32 us after the supply ramp at slow_cold. Until then the sink carried less than vref over the string, so a short in those first 32 us would have been held at a lower threshold than the design's.

The capacitor now ties ``drive`` to vdda, which is the same to the loop at ac. ``drive`` then starts near vdda, the sink starts above its final current, and the amplifier pulls ``drive`` down to its level 7 us to 10 us after the ramp. A limiter whose sink starts high holds the outputs lower during power-up, never higher. The figures come from design decks of the macro at the three corners, built from the shorted bench's netlist, with the pin shorted 40 us after power-up.
