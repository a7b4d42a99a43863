# Amris bias-current generator, IHP SG13G2

Amris is a hard macro that forces the 1.2 V of an external bandgap across an off-chip 120 kOhm resistor and mirrors the resulting 10 uA into two column-bias outputs, I10 (10 uA) and I1 (1 uA). It needs no trim. A folded-cascode OTA holds the resistor pin at the reference, and a common-centroid array of PMOS units carries the reference and both outputs on one gate bank. The macro runs from a 2.7 V to 3.6 V analog supply from -40 C to 125 C, starts by itself, also when its supply returns after being switched off, and draws 22 uA of its own at 3.3 V. Every device is a 3.3 V sg13_hv transistor, an rppd resistor or a cap_cmim capacitor. The drawn core is 151.6 um by 144.9 um.

## Pins

| Pin | Kind | Range | Function |
| --- | --- | --- | --- |
| vdda | supply | 2.7 V to 3.6 V | Analog supply |
| vssa | ground | 0 V | Analog ground and substrate |
| vref | input | 1.2 V | Bandgap voltage, gate load only |
| rext | analog | 1.2 V | Off-chip 120 kOhm resistor to vssa |
| i10 | output | 0.5 V to vdda - 0.75 V | 10 uA into a column mirror |
| i1 | output | 0.5 V to vdda - 0.75 V | 1 uA into a column mirror |

## Operating conditions

| Condition | Value |
| --- | --- |
| Supply | 2.7 V to 3.6 V |
| Temperature | -40 C to 125 C |
| Reference | 1.2 V from a source of up to 20 kOhm |
| Board resistor | 120 kOhm, 0.1%, 10 ppm/K, with up to 5 pF of pad and board capacitance on the pin |
| Output voltage | 0.5 V to vdda - 0.75 V on each output |

The output currents track vref / R_ext, so you should budget the tolerance and drift of the bandgap and of the board resistor on top of the figures below. The benches place the resistor at its 0.1% extreme towards each corner's own extreme of current, with a temperature coefficient of -10 ppm/K, which gives 120.20 kOhm at slow_cold and 119.76 kOhm at fast_hot.

## Electrical characteristics

Typ is the typical corner (tt, 3.3 V, 27 C, 120 kOhm). Min and max are taken over the three corners (typical, slow_cold at ss, 2.7 V, -40 C, and fast_hot at ff, 3.6 V, 125 C) and, where the run column names C, also over the twelve crossings of process, temperature, supply and passives of `runs/crossings.md`. The outputs load two stacked NMOS diodes (20 um / 1 um for I10, 2 um / 1 um for I1), which put them near 1.3 V to 1.75 V. The limit column gives the specification's limit, or the project's own where the row is marked (p).

In every simulated figure of the macro the core is the netlist extracted from the drawn layout with its wire capacitance, while the bias block and the limiter are their schematics. The source column says "extracted core, schematic bias" for these figures. Where the bias block or the limiter sets a figure (quiescent current, start-up, the lowest supply and the shorted pin), the column says "schematic", because no extraction of those blocks stands behind it. The OTA rows come from the OTA's own schematic. Model figures come from the Python model in `model/`, fed by block benches on the same extracted core and schematic bias.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source | Run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| I10 | | 9.983 | 10.001 | 10.023 | 9.78 to 10.13 | uA | extracted core, schematic bias | S, C |
| I1 | | 0.9983 | 1.0001 | 1.0023 | 0.97 to 1.02 | uA | extracted core, schematic bias | S, C |
| I10, output held | V(i10) = vdda - 0.75 V | 9.983 | | 10.022 | 9.78 to 10.13 | uA | extracted core, schematic bias | C |
| I1, output held | V(i1) = vdda - 0.75 V | 0.9983 | | 1.0022 | 0.97 to 1.02 | uA | extracted core, schematic bias | C |
| I10 mismatch, sigma/mean | 30 fixed seeds | 0.221 | 0.232 | 0.241 | 0.5 at slow_cold | % | extracted core, schematic bias | S, M |
| I1 mismatch, sigma/mean | 30 fixed seeds | 0.278 | 0.301 | 0.322 | 0.7 at slow_cold | % | extracted core, schematic bias | S, M |
| Yield, both windows | 5000 of 5000 draws inside at each corner, 95% lower bound | at least 99.94 | | | | % | model | Y |
| I10 change with supply | 2.7 V to 3.6 V | 0.0092 | 0.012 | 0.0195 | 0.2 | % | extracted core, schematic bias | S, C |
| Quiescent current | outputs excluded, typical only | | 22.5 | | 50 | uA | schematic | S |
| I10 noise | 10 Hz to 1 MHz, typical only | | 2.7 | | 11 (stretch) | nA rms | extracted core, schematic bias | S |
| Loop phase margin | | 71.8 | 76.7 | 80.1 | 55 min | deg | extracted core, schematic bias | S, C |
| Loop gain margin | | 18.1 | 18.8 | 19.5 | 10 min | dB | extracted core, schematic bias | S, C |
| Loop crossover | corners only | 138 | 156 | 174 | | kHz | extracted core, schematic bias | S |
| Start-up settling | after a 10 us supply ramp, to 1% | 0.5 | 1.9 | 2.0 | 20 | us | schematic | S, C |
| Start-up overshoot | peak I10 during the 10 us ramp run | 10.7 | 11.0 | 11.7 | | uA | schematic | S, C |
| Start-up settling, reference up first | vref at 1.2 V before a 10 us supply ramp, to 1% | 0.5 | 2.5 | 3.2 | 20 (p) | us | schematic | S, C |
| Start-up overshoot, reference up first | peak I10 | 11.6 | 12.3 | 12.9 | | uA | schematic | S, C |
| Late-reference settling | vref steps 20 us after vdda, to 1% | 4.2 | 4.9 | 6.0 | 20 (p) | us | extracted core, schematic bias | S, C |
| Late-reference overshoot | peak I10, corners only | 10.30 | 10.62 | 11.19 | | uA | extracted core, schematic bias | S |
| Slow-ramp settling | after a 10 ms supply ramp, to 1% | 0 | 0 | 0 | 20 (p) | us | schematic | S, C |
| Settling after a power cycle | vdda from regulation to 0 V in 1 us, 20 us at 0 V, back in 10 us, vref held, to 1% of I10 before the power-down | 0.5 | 2.5 | 3.3 | 20 | us | schematic | S, C |
| I10 at the end of each start-up run | 10 us ramp, reference up first, late reference, 10 ms ramp, power cycle | 9.983 | 10.001 | 10.023 | 9.78 to 10.13 (max p) | uA | extracted core, schematic bias | S, C |
| Lowest regulating supply, falling | I10 within 0.2% of its value at the crossing's own supply, crossings only | 1.80 (bound) | | 2.15 | | V | schematic | C |
| Lowest regulating supply, rising | as above, on a staircase rising from 1.8 V, crossings only | 1.80 (bound) | | 2.15 | | V | schematic | C |
| I10 and I1 with rext shorted, over their regulated values | 1 Ohm, after regulation and from power-up, the larger | 1.36 | 1.76 | 2.15 | 2.5 (p) | | schematic | S, C |
| Settling with rext shorted | to 1%, the longer of the two runs | 5.6 | 11.9 | 19.3 | 20 (p) | us | schematic | S, C |
| Dip of I10 under its final value after the first peak | 1 Ohm short in regulation | 0.88 | 1.92 | 3.80 | 5 (p) | % | schematic | S, C |
| Settling after a partial short | pin stepped to 0.5 R_th and 0.9 R_th, the longer | 4.1 | 5.7 | 9.7 | 50 (p) | us | schematic | S, C |
| Time above 2.5 times the regulated I10 | after a 1 Ohm short or a step to 0.5 R_th or 0.9 R_th, the longest | 0.2 | 0.8 | 1.2 | 10 (p) | us | schematic | S, C |
| Threshold spread, sigma over mean of the shorted ratio | 30 samples at each corner, typical from `signoff sim signoff/amris.toml shortsample --corner typical --samples 30 -j 2`, which no row runs | 0.36 | 0.57 | 0.63 | 2.5 at slow_cold and fast_hot (p) | % | schematic | S |
| Peak I10 after the short, over its regulated value | corners only | 2.57 | 3.15 | 3.80 | | | schematic | S |
| I10 with rext shorted to vssa | 1 Ohm, corners only | 13.6 | 17.7 | 20.4 | | uA | schematic | P |
| I1 with rext shorted to vssa | 1 Ohm, corners only | 1.36 | 1.77 | 2.04 | | uA | schematic | P |
| Supply current with rext shorted | both outputs included, corners only | 39.3 | 51.1 | 62.7 | | uA | schematic | P |
| I10 with rext open | 1e12 Ohm, corners only | | | 0.0006 | | uA | extracted core, schematic bias | P |
| Supply current with rext open | both outputs included, corners only | 8.4 | 11.0 | 15.6 | | uA | extracted core, schematic bias | P |
| I10 with no reference | vref at 0 V, corners only | 1.00 | 2.73 | 3.72 | | uA | extracted core, schematic bias | P |
| I1 with no reference | vref at 0 V, corners only | 0.100 | 0.273 | 0.372 | | uA | extracted core, schematic bias | P |
| Model I10 against the transistors | absolute error, three corners | 0.000004 | 0.000022 | 0.000031 | 0.3, and 0.002 (p) | % | model, extracted core, schematic bias | S, Y |
| Model I1 against the transistors | absolute error, three corners | 0.000003 | 0.000003 | 0.000020 | 0.3 (p), and 0.002 (p) | % | model, extracted core, schematic bias | S, Y |
| Fitted model I10 against the transistors | largest error at 90 C at 2.7 V and 3.6 V and at -10 C at 3.6 V, typical only | | 0.0031 | | 0.01 (p) | % | model fit, extracted core, schematic bias | S |
| Fitted model I1 against the transistors | as above | | 0.0027 | | 0.01 (p) | % | model fit, extracted core, schematic bias | S |
| Core area | 151.60 um by 144.90 um | | 21967 | | | um2 | layout | L |
| OTA DC gain | output at the gate-bank level | 82.5 | 105.3 | 107.9 | 63.5 min (p) | dB | OTA schematic | S, C |
| OTA cascode gm over pair gm | | 5.38 | 5.64 | 6.07 | 3 min (p) | | OTA schematic | S, C |
| OTA output range above the gate bank | | 0.36 | 0.51 | 0.68 | 0.3 min (p) | V | OTA schematic | S, C |

With the resistor pin shorted, the OTA pulls the gate bank down until the limiter (amris_limit) lifts it, so the outputs settle at 1.36 to 2.15 times their values instead of 5 to 9 times (runs S and C). The limiter's threshold is vref over an on-chip rppd string, so it follows the string against the board resistor, and its spread is that of rppd over process and temperature. Nothing is overstressed, because every device takes the full supply, but the column bias is then high. With the pin open, both outputs turn off. With no reference (vref at 0 V) the outputs are neither off nor regulated, at 1.0 uA to 3.7 uA for I10 at the corners (run P), so the reference must be up before the outputs are used.

The largest start-up peak of I10 comes with the reference up before the supply ramps, 12.9 uA at ss_cold_high (run C), 1.29 times the final value. When vdda is taken from regulation to 0 V, held there for 20 us and ramped back in 10 us with vref up, I10 is back within 1% of its earlier value 0.5 us to 3.3 us after the ramp at every corner and crossing, the longest at ss, -40 C, 3.6 V (runs S and C). At that crossing a power-up into a shorted pin takes 19.3 us to settle, the longest of the shorted runs. The lowest regulating supply is the same on the falling and the rising staircase at every crossing (run C). At ff_passives_wcs it is the bench's bottom step of 1.8 V, so that figure is an upper bound.

### Runs

| Run | Command | Record |
| --- | --- | --- |
| S | `signoff run signoff/amris.toml`, made by `make test` and CI | `build/signoff/amris/spec/values.csv` |
| C | `make crossings` | `runs/crossings.md` |
| M | `make mismatch` | `runs/mismatch.md` |
| P | `make pins` | `runs/pins.md` |
| Y | `make yield`, which also runs the model bench without mismatch at the three corners | `runs/yield.md` |
| D | `make plots` | the plots below, and `build/plots/` |
| L | `make layout`, and the area row of `signoff run signoff/amris_core.toml` | `build/gds/amris_core.gds` |
| T | `signoff run signoff/amris_trim.toml`, made by `make test` and CI, for the on-chip resistor variant | `build/signoff/amris_trim/spec/values.csv` |
| CT | `make crossings`, its trim variant table | `runs/crossings.md` |

## The model

The model in `model/amris_model.py` predicts I10 and I1 at one supply, temperature and process from figures that block benches measure at the same point. The model bench (`python3 model/bench.py`, bench `model` of `signoff/amris.toml`) runs four decks through signoff's header and netlist, with the extracted core and the schematic bias.

| Deck | Measures |
| --- | --- |
| `model/ota.spice` | OTA gain A_ota and offset V_os at a gate level V_gate0 of vdda - 1 V, with the resistor node held at vref |
| `model/mirror.spice` | Gate-bank level V_gate and transconductance g_bank at which the reference delivers vref / R_ext, both mirror ratios with every drain at vref, and the output characteristics of I10 and I1 |
| `model/load.spice` | Board resistor R_ext at temperature, and the load lines of both column mirrors |
| `model/macro.spice` | The whole macro, as the dc bench runs it, for comparison |
| `model/predict.py` | Bench `predict`: the OTA, mirror and load decks at five fit points of the corner's process, and the macro at three held-out points |

The model then evaluates

- loop gain T = A_ota g_bank R_ext
- V_res = V_ref + (V_os + (V_gate - V_gate0) / A_ota) (1 - 1/(1 + T))
- I_ref = V_res / R_ext
- I_out = M I_ref - (V_load - V_res) / r_out, for each output

where M is the mirror ratio, V_load the load voltage at I_out from the load line, and r_out the output resistance between V_res and V_load from the output characteristic.

To predict between simulated points, `model/fit.py` gives every block figure X a dependence on temperature T and supply V,

- X(T, V) = X_0 + a_1 (T - 27 C) + a_2 (T - 27 C)^2 + b_1 (V - 3.3 V) + b_2 (V - 3.3 V)^2

with the five coefficients set by the block decks at -40 C, 27 C and 125 C at 3.3 V and at 2.7 V and 3.6 V at 27 C. X stands for R_ext, V_os, V_gate0, V_gate, g_bank, both mirror ratios, each point of both output characteristics and load lines, and A_ota in dB. The predict bench runs the decks at these points, with the temperature set by `option temp` in each deck's control block and the supply in a copy of signoff's header, and compares the model from the fit with the macro at 90 C at 2.7 V and at 3.6 V and at -10 C at 3.6 V, and the change of each output from 2.7 V to 3.6 V at 90 C. The fit has no term in both T and V, and it is weakest near 90 C, where the OTA offset climbs faster than the quadratic.

The model bench prints each term apart, in ppm of the ideal output M_nominal vref / R_ext. The table below comes from the runs without mismatch of run Y.

| Term (ppm of I10) | typical | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Offset, V_os / V_ref | 98.0 | -12.8 | 219.9 |
| Finite OTA gain, (V_gate - V_gate0) / A_ota / V_ref | -0.31 | -0.64 | 1.99 |
| Loop gain, the share of the input error that the loop leaves | -0.0001 | 0.00001 | -0.003 |
| I10 mirror ratio, M / M_nominal - 1 | 0.0000 | 0.0000 | 0.0000 |
| I10 output resistance, at the load voltage | -3.0 | -25.3 | -0.6 |
| I1 mirror ratio (ppm of I1) | 0.0002 | 0.0000 | 0.35 |
| I1 output resistance (ppm of I1) | -2.7 | -23.3 | -0.5 |

The OTA's systematic offset is the only term above a few ppm at the corners, and it sets most of the small difference between I10 and vref / R_ext. It also moves with the supply, from 19 ppm at 2.7 V to 136 ppm at 3.6 V at typical, which is nearly all of the 0.012% line figure. Over temperature at typical, I10 rises by 0.18% from -40 C to 125 C, and 0.165% of that comes from the board resistor's -10 ppm/K (run D). Without mismatch the mirror ratios are 1 and 0.1 to within 0.4 ppm. Under mismatch the OTA offset sets most of the spread of I10, with a sigma of 2.6 mV to 2.7 mV (0.22% to 0.23% of vref), while the I10 ratio adds 0.10% to 0.13% and the I1 ratio 0.18% to 0.24% (run Y). Every one of the 5000 draws at each corner lies inside both windows, so the yield is at least 99.94% at 95% confidence. The draws closest to an edge lie below the high edges at fast_hot, 10.124 uA for I10 (0.006 uA from 10.13 uA) and 1.0131 uA for I1 (0.0069 uA from 1.02 uA). In the 90 mismatch runs the model stays within 0.0007% of the transistors of the same run.

## Plots

Each plot is drawn by `doc/plots.py` (`make plots`, run D) from its own bench runs.

![I10 and I1 over temperature](plot_temperature.png)

I10 and I1 over temperature at typical process and 3.3 V, transistors and model on the same axes.

![I10 over supply](plot_supply.png)

I10 over supply at typical process and 27 C, transistors and model.

![Loop gain](plot_loop.png)

Loop gain of the regulation loop, broken at the feedback input, at the three corners, with the margins in the legend.

![Start-up](plot_startup.png)

I10 after a 10 us supply ramp at the three corners. The lower panel shows the 1% band around each final value.

![Layout](amris_core_layout.png)

The drawn core (`layout/plot.py`). The unit array lies along the bottom, and the OTA with the compensation capacitor along the top.

## On-chip resistor variant, amris_trim

`amris_trim` is a second macro from the same bias block and drawn core, in which an on-chip string of rppd and rhigh (`amris_rtrim`) takes the place of the board resistor, and a 7-bit code selects the tap that the loop senses. It needs no board resistor and no limiter, and it is trimmed once in test. The current is I10 = vref / R_tap, so the variant keeps the bandgap's tolerance and drift; the code takes out the string's process spread and the macro's offset at 27 C, and the string's residual temperature coefficient stays.

### Pins

| Pin | Kind | Range | Function |
| --- | --- | --- | --- |
| vdda | supply | 2.7 V to 3.6 V | Analog supply |
| vssa | ground | 0 V | Analog ground and substrate |
| vddd | supply | 1.08 V to 1.32 V | Supply of the code inputs, up before vdda |
| vref | input | 1.2 V | Bandgap voltage, gate load only |
| i10 | output | 0.5 V to vdda - 0.75 V | 10 uA into a column mirror |
| i1 | output | 0.5 V to vdda - 0.75 V | 1 uA into a column mirror |
| trim0 to trim6 | input | 0 V or vddd | Trim code, trim6 the most significant bit; a higher code gives less current |

The code pins take static levels from the trim register below. Each bit enters through a level shifter on vdda, which draws no current once its input has settled.

### Trim register

The code comes from `amris_trim_reg` (`rtl/amris_trim_reg.sv`), a 7-bit serial register on vddd built from the kit's 1.2 V standard cells. A tester shifts a code in on `sdi`, most significant bit first, and copies it into `trim` with one pulse of `load`, so the pins never pass through the bits of a code being shifted. `sdo` reads the shift register back.

| Port | Direction | Function |
| --- | --- | --- |
| sclk | in | Shift clock, 10 MHz at most, running only while a tester writes |
| sdi | in | Serial data, most significant bit first, sampled on the rising edge of sclk |
| load | in | Sampled on the rising edge of sclk; when high, the shift register is copied into the code and the shift register holds |
| rst_n | in | Asserted low asynchronously, released synchronously through two stages, so the first two rising edges of sclk after rst_n rises shift nothing; sets the code and the shift register to 64 |
| sdo | out | Last stage of the shift register |
| trim[6:0] | out | Code to trim6 to trim0, changed only by a load or a reset |

| Parameter | Min | Max | Unit |
| --- | --- | --- | --- |
| sclk period | 100 | | ns |
| sdi and load setup before the rising edge of sclk | 70 | | ns |
| sdi and load hold after the rising edge of sclk | 5 | | ns |
| rst_n release before the first rising edge of sclk | 70 | | ns |
| sdo valid after the rising edge of sclk | | 70 | ns |

The routed register meets these times at both ends of its supply, timed with the standard cells' slow (1.08 V, 125 C) and fast (1.32 V, -40 C) views with 5% derating: the worst setup slack at the slow corner is 49.1 ns and the worst hold slack at the fast corner 0.13 ns (run T). The flow (`flow/run.sh`, the stock OpenROAD flow for ihp-sg13g2) places 54 cells in 1212 um2 of instance area on a die of 89.3 um by 94.5 um, whose size the platform's power grid sets, with no routing or antenna violation.

To load a code:

1. Release rst_n with sclk stopped and low.
2. Give two sclk pulses with load low. They complete the reset release and shift nothing.
3. Give seven sclk pulses with the code on sdi, most significant bit first, and load low. The pins keep the last code.
4. Give one sclk pulse with load high. The pins take the new code, and sdo shows its most significant bit.

A tester that shifts data straight after the release loses the first two bits, so a code of 66 would load as 2. Later codes need only steps 3 and 4.

Power up vddd with rst_n low before vdda, so that the register holds code 64 when the shifters come up. Until the first load the macro regulates at code 64, which gives an I10 of 9.91 uA at typical, 8.91 uA at slow_cold and 11.03 uA at fast_hot (run T), outside the trimmed window at the two extreme corners. With vdda up before vddd, the shifters hold an undefined code until vddd rises, and the macro regulates to that code meanwhile. With vddd up, vdda can be switched off and on again, because the register keeps the loaded code and the shifters take it up again as vdda returns, and I10 is back within 1% of its trimmed value at most 0.70 us after a 10 us return ramp (run T).

### Trim procedure

The trim bench (`benches/trim.py`) runs the procedure that a production test would:

1. At 27 C, with vref at 1.2 V and I10 into a mirror load, raise vddd and apply the code 64 (trim6 alone), then ramp vdda to 3.3 V in 10 us. Read I10, averaged over 1 us, 20 us after the ramp starts, and keep trim6 if I10 is above 10 uA.
2. From trim5 down to trim0, set the bit on top of the bits kept so far, wait 5 us, and read I10 in the same way. Keep the bit if I10 is above 10 uA.
3. Read I10 at four codes, from one below the result to two above it, and keep the code whose I10 is nearest 10 uA.
4. Load that code into the register that drives the pins.

A step is 0.19% to 0.23% of I10 at the code found, and a step of 16 codes settles within 1% in under 0.3 us (run T), so the 5 us per trial leaves ample margin. The whole procedure is 11 readings.

The mixed run (`benches/mixed.py`) runs the same search through the register, with the RTL in Icarus beside the transistors, at the corner's own supply and temperature: it releases the reset as above, loads each trial by steps 3 and 4, and loads the code found last. A search at -40 C finds a lower code than one at 27 C (10 against 12 at slow_cold), because it trims out the string's drift at that temperature as well.

### After trim

Trimmed at 27 C and 3.3 V, then held at the corner's own supply and temperature and at the other end or ends of -40 C to 125 C. The corners are those of the external-resistor macro, with the string's passives at typ, wcs and bcs and vddd at 1.2 V, 1.08 V and 1.32 V. Figures are from run T unless the row names another run. In run T the core is the netlist extracted from its layout, and the bias block, string, tap tree and level shifters are schematics; the mixed-run rows add the register's RTL, run by Icarus beside them.

The column "slow_cold, 3.6 V" is slow_cold with vdda at 3.6 V and vddd at 1.08 V, the level shifters' hardest case.

| Figure | Limit (p) | typical | slow_cold | fast_hot | slow_cold, 3.6 V |
| --- | --- | --- | --- | --- | --- |
| Code found | 4 to 123 | 60 | 12 | 115 | 12 |
| I10 at the corner (uA) | 9.78 to 10.13 | 9.990 | 9.961 | 9.953 | 9.963 |
| I1 at the corner (uA) | 0.97 to 1.02 | 0.9990 | 0.9961 | 0.9953 | 0.9963 |
| Largest error of I10 from 10 uA over the temperatures held (%) | at most 1.0 | 0.448 | 0.388 | 0.467 | 0.374 |
| Trim step beside the code found (%) | at most 0.3 | 0.210 | 0.228 | 0.193 | 0.228 |
| Largest step between neighbouring codes, all 128 codes (%) | at most 0.3 | 0.240 | 0.233 | 0.246 | 0.233 |
| Steps that do not lower I10, all 128 codes | 0 | 0 | 0 | 0 | 0 |
| Trimmed I10 sigma over 30 samples, each trimmed on its own (%) | at most 0.2 | | 0.068 | | |
| Residual TC of R_tap, box over -40 C to 125 C, worst of codes 0, 64, 127 (ppm/K) | at most 60 | 23.4 | 33.7 | 39.2 | |
| Phase margin, worst of codes 0, 64, 127 (deg) | at least 55 | 81.3 | 83.2 | 78.4 | |
| Gain margin, worst of codes 0, 64, 127 (dB) | at least 10 | 19.4 | 19.8 | 19.1 | |
| Settling after a 10 us supply ramp (us) | at most 20 | 0.56 | 0.07 | 0.70 | |
| Settling after a code step of 16 and back (us) | at most 20 | 0.26 | 0.29 | 0.27 | |
| I10 change over that step (%) | 2.5 to 4.5 | 3.25 | 3.51 | 3.17 | |
| Settling after vdda is taken to 0 V for 20 us and back in 10 us, code held, to 1% of I10 before (us) | at most 20 | 0.46 | 0.12 | 0.70 | |
| I10 at the end of that run (uA) | 9.78 to 10.13 | 9.990 | 9.961 | 9.953 | |
| Quiescent current, outputs excluded, shifters included (uA) | at most 50 | 22.2 | | | |
| Mixed run: code found through the register at the corner | | 60 | 10 | 113 | 10 |
| Mixed run: I10 after the last load (uA) | 9.78 to 10.13 | 9.990 | 10.007 | 9.992 | 10.008 |
| Mixed run: I1 after the last load (uA) | 0.97 to 1.02 | 0.9990 | 1.0007 | 0.9992 | 1.0008 |
| Mixed run: settling after the last load (us) | at most 20 | 0.34 | 0.15 | 0.45 | 0.15 |

(p) marks the project's own limits for the variant; the specification's limits are those of the external-resistor macro. The thirteen crossings of the trim table in `runs/crossings.md` (run CT) repeat the search, the settling, the power cycle, the loop and the string at other pairs of process, temperature, supply, vddd and passives, among them ss and sf at -40 C with vdda at 3.6 V and vddd at 1.08 V, where the level shifters flip hardest. Every figure there holds the bounds above. Over the thirteen, the margins are 78.1 deg to 83.2 deg and 18.9 dB to 19.9 dB, trimmed I10 lies between 9.953 uA and 9.994 uA, the error between 0.373% and 0.469%, and the power cycle settles within 0.11 us to 2.47 us.

![Trim variant: I10 over temperature](plot_trim_temperature.png)

I10 over temperature at typical process and 3.3 V with code 60 held, the code that the search finds at typical (run D). The string's TC is tilted so that both ends of the range sit about equally high, and I10 falls by about 0.3% at -40 C and at 125 C.

## Limitations

- With the resistor pin shorted, I10 and I1 peak at 2.6 to 3.8 times their values (2.7 to 3.5 at the crossings, from the peak and regulated I10 in the shorted bench's logs of run C) for about a microsecond while the limiter's node slews, before they settle at the ratios above. No row holds that peak, and the time above 2.5 times is at most 1.2 us.
- The limiter's threshold has a sampled sigma of 0.4% to 0.6%, so 42 sigma separate it from regulation at slow_cold and 64 sigma from 2.5 times at fast_hot. Its string of rppd, about 0.013 mm2, is not drawn, and the limiter needs about 0.014 mm2 in all.
- The bias block and the limiter are simulated on their schematics in every run, and the wire from the limiter to the core's gate port is not extracted.
- The extraction holds wire capacitance but no wire resistance, and the density and antenna rules are not checked.
- The crossings, mismatch at typical and fast_hot, pin, yield and plot runs are make targets outside CI, and their records are committed under `runs/` and `doc/`.
- The trim variant runs its string, tap tree and level shifters on their schematics; the string is not drawn, and its wiring resistance, which adds to R_tap, is not in any run. The variant has no limiter, since it has no resistor pin.
- The code sweep steps every code in a dc sweep, so it shows the level shifters' static flips and the string's steps but not the register's timing; the mixed run shows that timing only for the codes that its search loads.
- The register is judged in its RTL and by the flow's own timing and routing reports. Its routed netlist is not simulated, its GDS is not checked against the kit's DRC deck or compared with LVS (the flow's `make lvs` fails as installed), and it is not placed beside the macro.
