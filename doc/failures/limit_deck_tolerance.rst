Limiter threshold deck at tight tolerances
==========================================

The first limit deck took the mirror deck's tolerances (reltol=1e-6, vntol=1e-10) and stepped the gate bank in 2 mV and then in 20 uV over 3 mV either side of the coarse crossing of ``lim``. At slow_cold the coarse sweep ran without a fallback, but in the fine sweep most points where ``lim`` turns failed dynamic gmin, true gmin and source stepping and fell back to a transient operating point, and the deck took 127 s. The fallback counts grew with the number of points inside the turn (21 fallbacks and 123 s at 20 uV steps, 3 and 22 s at 100 uV), and itl2=500 made it slower (314 s). An extra gmin of 1e-15 or a vntol of 1e-9 at reltol=1e-6 did not help.

With reltol=1e-5 and vntol=1e-9 no point falls back, and the deck reads the same threshold to seven digits (11.85002 uA at slow_cold) in 8 s. It now steps 4 mV from 0.7 V to 1.9 V under the supply and then 50 uV over 5 mV either side of the coarse crossing. These runs were made on the slow_cold netlist of the model bench with ngspice alone.
