# Amris

Amris is a bias-current generator hard macro on IHP SG13G2 for the column readout of an automotive image sensor. It forces a 1.2 V bandgap voltage across an off-chip 120 kOhm resistor and mirrors the resulting 10 uA into two column-bias outputs, I10 at 1:1 and I1 at 10:1 down, untrimmed, from -40 C to 125 C on a 2.7 V to 3.6 V supply. Every device is an sg13_hv transistor, an rppd resistor or a cap_cmim capacitor.

A folded-cascode OTA compares the resistor node with the reference and drives the gate bank of a PMOS unit array, in which the reference device and both output mirrors are units of one block. The loop is compensated by a 5 pF MIM capacitor from the resistor node into the OTA's output-side folding node (indirect feedback compensation). A self-biased cascode beta multiplier with its own start-up feeds the OTA and every cascode. A current limiter beside the bias block (amris_limit) watches the gate bank through a quarter-unit replica, whose current it compares with vref over an on-chip rppd string, and lifts the gate bank when the outputs pass that threshold, so a shorted resistor pin holds them at 1.36 to 2.03 times their values at the three corners and no longer drives them to 5 to 9 times.

```
                      vdda
   +--------------+    |      gate bank                      +---------> i10 (20 units)
   | amris_bias   |    |   +----------------------------+----+
   | and start-up |----+   |                            |    +---------> i1  (2 units)
   +--------------+        |                            |   amris_mirror
     vbn vbnc vbp vbpc vbpo|                     +-------------+
          |          +-----+-----+               | amris_output|
 vref ----+--------->| inn       |               | 20 units    |
                     | amris_ota out------------>| and cascode |
 fb  -------+------->| inp  fold |               |         res +----+----> rext pin
            |        +-------+---+               +-------------+    |
            |                |        Cc 5 pF (cap_cmim)            |     120 kOhm
            |                +-----------||-------------------------+     off chip
            +-------------------------------------------------------+
```

## Results

Every figure below comes from `signoff run signoff/amris.toml`, the run that `make test` makes, unless the row names another run. In that run the core (OTA, Cc, output device and mirror bank) is the netlist extracted from `build/gds/amris_core.gds` with its parasitic capacitance, and the bias block and the limiter are still their schematics, so signoff labels each figure as schematic. The source column says "schematic" where those blocks set the figure. The OTA rows come from the OTA bench, which holds the OTA's own schematic. The model rows compare the Python model, fed by block benches on the same extracted core, with the whole macro. The datasheet, `doc/datasheet.md`, gathers these figures with those of the runs outside CI. The corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, wcs passives, 120.20 kOhm board resistor at temperature) and fast_hot (ff, 3.6 V, 125 C, bcs passives, 119.76 kOhm).

| Figure | Limit | typical | slow_cold | fast_hot | Source |
| --- | --- | --- | --- | --- | --- |
| I10 (uA) | 9.78 to 10.13 | 10.001 | 9.983 | 10.022 | extracted core, schematic bias |
| I1 (uA) | 0.97 to 1.02 | 1.0001 | 0.9983 | 1.0022 | extracted core, schematic bias |
| I10 mismatch sigma, 30 seeds (%) | at most 0.5 | 0.232 | 0.241 | 0.221 | extracted core, schematic bias; typical and fast_hot from `make mismatch` (`runs/mismatch.md`) |
| I1 mismatch sigma, 30 seeds (%) | at most 0.7 | 0.301 | 0.322 | 0.278 | as above |
| Phase margin (deg) | at least 55 | 76.7 | 80.1 | 71.8 | extracted core, schematic bias |
| Gain margin (dB) | at least 10 | 18.8 | 19.3 | 18.4 | extracted core, schematic bias |
| Settling after a 10 us supply ramp (us) | at most 20 | 1.9 | 1.8 | 2.0 | schematic |
| I10 at the end of the 10 us ramp run (uA) | 9.78 to 10.13 | 10.001 | 9.983 | 10.022 | extracted core, schematic bias |
| Settling after a late reference (us) | at most 20 | 4.9 | 5.3 | 4.7 | extracted core, schematic bias |
| Settling with the reference up before a 10 us supply ramp (us) | at most 20 | 2.5 | 0.5 | 2.2 | schematic |
| I10 at the end of that run (uA) | 9.78 to 10.13 | 10.001 | 9.983 | 10.022 | extracted core, schematic bias |
| I10 at the end of the late-reference run (uA) | 9.78 to 10.13 | 10.001 | 9.983 | 10.022 | extracted core, schematic bias |
| Settling after a 10 ms supply ramp (us) | at most 20 | 0 | 0 | 0 | schematic |
| I10 at the end of a 10 ms supply ramp (uA) | 9.78 to 10.13 | 10.001 | 9.983 | 10.022 | extracted core, schematic bias |
| Settling after the supply is taken from regulation to 0 V for 20 us and back in 10 us, to 1% of I10 before (us) | at most 20 | 2.5 | 0.5 | 2.2 | schematic |
| I10 at the end of that run (uA) | 9.78 to 10.13 | 10.001 | 9.983 | 10.022 | extracted core, schematic bias |
| I10 change from 2.7 V to 3.6 V (%) | at most 0.2 | 0.012 | 0.015 | 0.014 | extracted core, schematic bias |
| I10 and I1 with the pin shorted by 1 Ohm, over their regulated values | at most 2.5 | 1.76 | 1.36 | 2.03 | schematic |
| Settling with the pin shorted (us) | at most 20 | 11.9 | 9.5 | 9.2 | schematic |
| Dip of I10 under its final value after the first peak of a 1 Ohm short (%) | at most 5 | 1.92 | 2.18 | 2.59 | schematic |
| Settling after the pin steps to 0.5 R_th or 0.9 R_th, the longer (us) | at most 50 | 5.7 | 9.1 | 4.8 | schematic |
| Time above 2.5 times the regulated I10 after a 1 Ohm, 0.5 R_th or 0.9 R_th short, the longest (us) | at most 10 | 0.8 | 0.2 | 1.2 | schematic |
| Threshold, I10 shorted over regulated, mean of 30 samples | at least 1.127 at slow_cold, at most 2.247 at fast_hot | 1.767 | 1.362 | 2.032 | schematic; typical from `signoff sim signoff/amris.toml shortsample --corner typical --samples 30 -j 2`, which no row runs |
| Threshold sigma over mean, 30 samples, I10 (%) | at most 2.5 | 0.568 | 0.628 | 0.361 | as above |
| Threshold sigma over mean, 30 samples, I1 (%) | at most 2.5 | 0.562 | 0.617 | 0.363 | as above |
| Quiescent current, outputs excluded (uA) | at most 50 | 22.5 | | | schematic |
| I10 noise, 10 Hz to 1 MHz (nA rms) | at most 11 (stretch) | 2.7 | | | extracted core, schematic bias |
| Model I10 against the transistors (%) | at most 0.3 | 0.000022 | 0.000004 | 0.000031 | model and extracted core |
| Model I1 against the transistors (%) | at most 0.3 | 0.000003 | 0.000003 | 0.000020 | model and extracted core |
| The same two model rows, held tighter (%) | at most 0.002 | as above | as above | as above | model and extracted core |
| Fitted model against the transistors at 90 C at 2.7 V and 3.6 V and at -10 C at 3.6 V, I10 and I1 (%) | at most 0.01 | 0.0031 | | | model fit and extracted core |
| Fitted model's change from 2.7 V to 3.6 V at 90 C against the transistors' (% of the output) | at most 0.003 | 0.00075 (I10), 0.00086 (I1) | | | model fit and extracted core |
| OTA DC gain (dB) | at least 63.5 | 105.3 | 105.7 | 84.2 | OTA schematic |
| OTA cascode gm over pair gm | at least 3 | 5.6 | 5.9 | 5.5 | OTA schematic |
| OTA output range above the gate-bank level (V) | at least 0.3 | 0.51 | 0.68 | 0.36 | OTA schematic |

The drawn core is 151.60 um by 144.90 um, 21967 um2, with the centroids of the reference, I10 and I1 groups 0.0000 um from the array's centre (`make layout` fails above 0.05 um); `signoff run signoff/amris_core.toml` in the same `make test` gives SIGNOFF PASS for it: DRC, LVS, extraction, I10 of the dc bench on the extracted core at the three corners, the area row and the centroid fault. That run does not check the density or antenna rules, and it extracts capacitance but not wire resistance. The picture is `doc/amris_core_layout.png`. Twelve crossings of process, temperature, supply and passives, run outside CI, are in `runs/crossings.md`, among them tt and ff at -40 C and 2.7 V and ss at -40 C and 3.6 V, where the power cycle settles within 3.3 us. The resistor pin shorted and open is in `runs/pins.md`.

The yield estimate from 5000 draws of the measured offset, ratio and limiter-threshold sigmas at each corner is in `runs/yield.md` (`make yield`): every draw lies inside both windows with its limiter idle, so the yield is at least 99.94% at each corner. `signoff run signoff/amris.toml` ends in SIGNOFF PASS, with 48 of 48 rows met at their corners, and `signoff/pending` (printed by `make test`) is empty. The limiter's threshold is vref over an on-chip rppd string, so its sampled sigma is 0.4% to 0.6% and it lies 42 sigma above regulation at slow_cold and 64 sigma under 2.5 times at fast_hot. Twenty-five planted faults run with it, among them the start-up's hold capacitor left out, which the power-cycle rows catch, a twenty-first I10 unit that the start-up final-value rows catch, the offset term dropped from the model, the fit without its temperature or supply terms, half of the limiter's string left out, and a limiter capacitor left out or twenty times too large, which the dip and partial-short rows catch. Seven more, on the sampled threshold at slow_cold and fast_hot, run only with `--release`.

### On-chip resistor variant

`amris_trim` (`circuits/amris_trim.spice`) is a second macro from the same bias block and drawn core, with an on-chip string of rppd and rhigh, a 7-level tap tree and seven level shifters (`amris_rtrim`, `amris_shift`) in place of the board resistor, and a 7-bit code on the pins trim0 to trim6 from a 1.2 V supply vddd. The code comes from the trim register `amris_trim_reg` (`rtl/amris_trim_reg.sv`), a serial register on vddd that a tester loads after its trim search, built from the kit's standard cells by the stock OpenROAD flow (`flow/`).

```
               vddd                                   vdda
           +----------------+  trim[6:0]  +--------------+  sel, selb  +--------------------------+
 sclk ---->| amris_trim_reg |------------>| 7 level      |------------>| tap tree, 7 levels       |---> fb
 sdi  ---->| shift, load,   |             | shifters     |             | 127 rppd segments, then  |
 load ---->| reset to 64    |----> sdo    | amris_shift  |             | fixed rppd and rhigh     |<--- res
 rst_n --->|                |             +--------------+             +--------------------------+
           +----------------+                                                  amris_rtrim
```

Its figures come from `signoff run signoff/amris_trim.toml`, also made by `make test`, with the core extracted and the bias block, string, tree and shifters as schematics. The limits are the project's own for the variant, at the three corners of the macro with vddd at 1.2 V, 1.08 V and 1.32 V, and at slow_cold again with vdda at 3.6 V and vddd at 1.08 V, where the level shifters have the least drive (the last column). The bench `trim` searches the code at 27 C and 3.3 V by successive approximation on I10, as a production test would, and then holds it at the corner's own supply and temperature and at the other end or ends of -40 C to 125 C. The bench `codesweep` steps all 128 codes through the level shifters, and the bench `mixed` runs the register's RTL in Icarus beside the transistors and trims the macro through it at the corner's own supply and temperature.

| Figure | Limit | typical | slow_cold | fast_hot | slow_cold, 3.6 V | Source |
| --- | --- | --- | --- | --- | --- | --- |
| Code found | 4 to 123 | 60 | 12 | 115 | 12 | extracted core, schematic bias and string |
| I10 after trim (uA) | 9.78 to 10.13 | 9.990 | 9.961 | 9.953 | 9.963 | as above |
| I1 after trim (uA) | 0.97 to 1.02 | 0.9990 | 0.9961 | 0.9953 | 0.9963 | as above |
| Largest error of trimmed I10 from 10 uA over temperature (%) | at most 1.0 | 0.448 | 0.388 | 0.467 | 0.374 | as above |
| Trim step beside the code found (%) | at most 0.3 | 0.210 | 0.228 | 0.193 | 0.228 | as above |
| Non-monotonic steps over the four codes checked | 0 | 0 | 0 | 0 | 0 | as above |
| Largest step between neighbouring codes, all 128 codes (%) | at most 0.3 | 0.240 | 0.233 | 0.246 | 0.233 | as above |
| Non-monotonic steps, all 128 codes | 0 | 0 | 0 | 0 | 0 | as above |
| Trimmed I10 sigma, 30 samples each trimmed on its own (%) | at most 0.2 | | 0.068 | | | as above |
| Settling after a 10 us supply ramp, trimmed code (us) | at most 20 | 0.56 | 0.07 | 0.70 | | as above |
| I10 at the end of that run (uA) | 9.78 to 10.13 | 9.990 | 9.961 | 9.953 | | as above |
| Settling after a code step of 16 and back (us) | at most 20 | 0.26 | 0.29 | 0.27 | | as above |
| I10 change over that step (%) | 2.5 to 4.5 | 3.25 | 3.51 | 3.17 | | as above |
| Settling after vdda is taken to 0 V for 20 us and back in 10 us, code held, to 1% of I10 before (us) | at most 20 | 0.46 | 0.12 | 0.70 | | as above |
| I10 at the end of that run (uA) | 9.78 to 10.13 | 9.990 | 9.961 | 9.953 | | as above |
| Quiescent current, outputs excluded, shifters included (uA) | at most 50 | 22.2 | | | | schematic |
| Phase margin, worst of codes 0, 64 and 127 (deg) | at least 55 | 81.3 | 83.2 | 78.4 | | extracted core, schematic bias and string |
| Gain margin, worst of codes 0, 64 and 127 (dB) | at least 10 | 19.4 | 19.8 | 19.1 | | as above |
| Residual TC of the tapped string, box over -40 C to 125 C, worst of codes 0, 64 and 127 (ppm/K) | at most 60 | 23.4 | 33.7 | 39.2 | | string schematic |
| rppd and rhigh noise in .noise over sqrt(4kTR) | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | | one resistor of each |
| Mixed run: I10 after the last load, searched through the register at the corner (uA) | 9.78 to 10.13 | 9.990 | 10.007 | 9.992 | 10.008 | register RTL in Icarus, transistors as above |
| Mixed run: I1 after the last load (uA) | 0.97 to 1.02 | 0.9990 | 1.0007 | 0.9992 | 1.0008 | as above |
| Mixed run: settling after the last load (us) | at most 20 | 0.34 | 0.15 | 0.45 | 0.15 | as above |
| Register testbench: failures in 8154 checks against its reference model and the load sequence | 0, at least 1000 checks | 0 | | | | RTL in Icarus |
| Reset test: cycles with an x or z bit on trim or sdo, and the code after reset | 0, and 64 | 0, 64 | | | | RTL in Icarus |
| Routed register: worst setup slack at the slow corner, worst hold slack at the fast corner (ns) | at least 0 | 49.13, 0.13 | | | | stock OpenROAD flow, 54 cells, 1212 um2 |
| Routed register: routing and antenna violations | 0 | 0, 0 | | | | as above |

The same run ends in SIGNOFF PASS with twenty-three planted faults caught, among them the start-up's hold capacitor left out (caught by the power-cycle row), two select lines of the tap tree exchanged (caught by the step and monotonic rows and by the code sweep), two leaf taps exchanged far from every code that a search finds (caught by the code sweep), a rhigh drawn as rppd (caught by the TC row), a level shifter's inverter on vdda (caught by the quiescent row), resistors without noise (caught by the noise rows), a register that copies every shift into the code, has no reset on its code or releases the reset through three stages (caught by the testbenches' rows), and a clock constrained at 0.5 ns in the flow (caught by the setup row). Six more faults run only with `signoff run --release`: four on the sigma, code-step settling and loop rows, which take 10 minutes to two hours each, one that repeats the mixed run's fault for its I1 row, and one that repeats the hold capacitor's fault for the power-cycle settling row. The design note gives the runs that caught them, and the release run itself has not been made. Thirteen crossings of the trim benches, among them tt at -40 C and 2.7 V and ss and sf at -40 C with vdda at 3.6 V and vddd at 1.08 V, are in the trim table of `runs/crossings.md`, where every figure holds its bound, and the power cycle with the code held settles within 2.5 us. The design note gives the string's sizing, its TC at codes 0, 64 and 127, and the tap tree and level shifters, and the datasheet the pins and the trim procedure.

## Use

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice with the kit's OSDI models, Python 3 with venv, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make sim        # dc bench at the typical corner: I10, I1 and the quiescent current (draws the core first)
make layout     # draw the core into build/gds/amris_core.gds, print its area, fail on a centroid off the centre
make test       # pytest, the rule script on the core, signoff run on every configuration in signoff/ side by side
                # (logs in build/logs), then signoff/pending
make crossings  # every block bench at twelve crossings, and the trim benches at thirteen (runs/crossings.md)
make mismatch   # 30 mismatch samples of the dc bench at the three corners (runs/mismatch.md)
make pins       # the resistor pin shorted and open, and no reference, at the three corners (runs/pins.md)
make yield      # 30 mismatch runs of the model bench at the three corners, then 5000 draws each (runs/yield.md)
make plots      # the datasheet's plots in doc/, from their own bench runs
make logic      # the trim register's testbenches under Icarus (build/logic)
make flow       # the trim register through the stock OpenROAD flow (build/flow)
```

Every target first sets up a Python environment in `build/venv` from `requirements.txt`, and every target that simulates the macro first draws the core into `build/gds/amris_core.gds` when it is missing or older than the layout scripts. `.ci/run` installs what they need and calls `make sim` on its fresh clone, then `make test`. The last five targets take several minutes each on up to 7 cores and are not part of CI (set `JOBS` for the first three). To run one bench at one corner, use `make bench BENCH=loop CORNER=slow_cold` with any bench named in `signoff/amris.toml` and any of its corners. For the variant add `CONFIG=signoff/amris_trim.toml`, for example `make bench CONFIG=signoff/amris_trim.toml BENCH=trim CORNER=typical`.

## Contents

| Folder | Contents |
| --- | --- |
| circuits/ | The subcircuits amris_bias, amris_limit, amris_ota, amris_output, amris_mirror, amris_core and the macro amris, and for the variant amris_shift, amris_rtrim and the macro amris_trim. `make_units.py` types out the two unit arrays, and `make_rtrim.py` the string and tap tree of amris_rtrim. |
| layout/ | `amris_core.py` draws the core from `unit_array.py` and `ota.py` on the kit's PCells in `kit.py`, with the layer numbers in `layers.py`. `rules.py` measures LU.b and the wide-metal spacing, and `plot.py` draws the picture in `doc/`. |
| benches/ | ngspice decks (dc, startup, slowramp, powercycle, line, loop, noise, ota, bias, shorted, and compliance and headroom for the crossings), the variant's decks (trim_loop, trim_held, rstring, rnoise, code_sweep) and its trim bench `trim.py` with the template `trim.spice`, the mixed run `mixed.py` with `mixed.spice` and the register's wrapper `mixed_reg.sv`, the register's testbenches in `logic/` with their runner `logic.py`, the bench-side circuits in `environment.spice`, `measure.py` for margins, settling and the operating-point check, and `runs.py` with `crossings.toml` and `crossings_trim.toml` for the runs outside CI |
| model/ | `amris_model.py`, the model's equations, `bench.py`, the model bench, with its decks `ota.spice`, `mirror.spice`, `load.spice` and `macro.spice`, `fit.py`, the fit over temperature and supply, `predict.py`, the bench that compares the fitted model with the macro at points left out of the fit, and `yield_estimate.py` |
| rtl/ | The trim register `amris_trim_reg.sv` in SystemVerilog |
| flow/ | The register's flow: `config.mk`, `constraint.sdc`, the track and routing scripts, `run.sh` and `report.py`, which prints its figures from the flow's reports |
| signoff/ | The locked limits, the configurations of the macro (`amris.toml`), of the drawn core (`amris_core.toml`) and of the trim variant (`amris_trim.toml`), and the pending list |
| runs/ | Tables written by `make crossings`, `make mismatch`, `make pins` and `make yield` |
| tests/ | pytest cases, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| doc/ | Datasheet with its plots and `plots.py`, design note, design review, the failure notes and the layout picture |

## Pins

| Pin | Kind | Range | Function |
| --- | --- | --- | --- |
| vdda | supply | 2.7 V to 3.6 V | Analog supply |
| vssa | ground | 0 V | Analog ground and substrate |
| vref | input | 1.2 V | Bandgap voltage, gate load only |
| rext | analog | 1.2 V | Off-chip 120 kOhm, 0.1%, 10 ppm/K resistor to vssa, with up to 5 pF of pad and board |
| i10 | output | 0.5 V to vdda - 0.75 V | 10 uA into a column mirror |
| i1 | output | 0.5 V to vdda - 0.75 V | 1 uA into a column mirror |
