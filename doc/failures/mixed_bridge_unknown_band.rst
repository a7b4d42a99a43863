Mixed run shifted twice on each sclk pulse
==========================================

The first mixed run at typical stopped with "after reset the pins read 64 with sdo 0, not 64 with sdo 1". The trim pins carried the reset code, but sdo fell from 1 to 0 across the two release pulses, so those pulses had shifted the register two places instead of none.

The input bridge had in_low at 0.3 vddd and in_high at 0.7 vddd, and between them it gives the digital value unknown. Each rising edge of sclk therefore reached Icarus as 0 to x and then x to 1, and Verilog counts both as rising edges. The two release pulses gave four edges, of which the last two shifted.

The bridge now switches at half of vddd with no unknown band. The run then read 64 with sdo 1 after the release, and found code 60 at typical (``signoff sim signoff/amris_trim.toml mixed --corner typical --samples 0``).
