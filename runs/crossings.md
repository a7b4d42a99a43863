# Crossings

Written by `make crossings`, which ran `signoff sim benches/crossings.toml bias ota dc compliance loop startup slowramp powercycle line headroom shorted --corner ss_hot_low,ff_hot_low,ff_cold_low,ff_cold_high,sf_cold,sf_hot,fs_cold,fs_hot,ss_passives_bcs,ff_passives_wcs,tt_cold_low,ss_cold_high --out build/runs/crossings -j 5 --samples 0`
and `signoff sim benches/crossings_trim.toml rstring trimloop trim trimsettle --corner ss_hot_low,ff_hot_low,ff_cold_low,ff_cold_high,sf_cold,sf_hot,fs_cold,fs_hot,ss_passives_bcs,ff_passives_wcs,tt_cold_low,ss_cold_high,sf_cold_high --out build/runs/crossings_trim -j 5 --samples 0`.
signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/crossings/spec
and for the trim variant: Not a sign-off. Schematic of amris_rtrim, amris_bias; runs in build/runs/crossings_trim/spec

## External-resistor macro

| Crossing | Process | Temperature (C) | Supply (V) | Passives | Board resistor (Ohm) |
|---|---|---|---|---|---|
| ss_hot_low | ss | 125 | 2.7 | wcs | 120120 |
| ff_hot_low | ff | 125 | 2.7 | bcs | 119880 |
| ff_cold_low | ff | -40 | 2.7 | bcs | 119880 |
| ff_cold_high | ff | -40 | 3.6 | bcs | 119880 |
| sf_cold | sf | -40 | 2.7 | typical | 120000 |
| sf_hot | sf | 125 | 2.7 | typical | 120000 |
| fs_cold | fs | -40 | 2.7 | typical | 120000 |
| fs_hot | fs | 125 | 2.7 | typical | 120000 |
| ss_passives_bcs | ss | -40 | 2.7 | bcs | 120120 |
| ff_passives_wcs | ff | 125 | 3.6 | wcs | 119880 |
| tt_cold_low | tt | -40 | 2.7 | typical | 120000 |
| ss_cold_high | ss | -40 | 3.6 | wcs | 120120 |

The signoff line at the top names the cells that ran on their schematics, and the core ran extracted where it
is not named. The bias bench holds the bias block alone, and the ota bench includes the OTA's schematic itself,
so neither holds the core.

A figure outside the limit of its row is marked miss, and a run that printed no figure is marked
no figure, as is a run that signoff sim reported as failed. The compliance bench holds both outputs at
vdda - 0.75 V. The headroom bench steps the supply down from 2.8 V to 1.8 V and back up in 50 mV steps,
and gives on each staircase the lowest step from which I10 stays within 0.2% of its value at the
crossing's own supply. A figure of 1.8 V is the bottom step, so it is an upper bound. The shorted bench
shorts the resistor pin with 1 Ohm once the macro regulates and again before power-up, and gives the
larger ratio of the shorted to the regulated current and the longer settling time of the two runs,
then steps the pin to 0.5 R_th and 0.9 R_th in regulation. It gives the dip of I10 under its final
value after the first peak of the short in regulation, the longer settling of the two steps, and the
longest time above 2.5 times the regulated I10 over the short and the steps.
The powercycle bench takes vdda from regulation to 0 V in 1 us, holds it there for 20 us with vref held,
ramps it back in 10 us, and gives the settling within 1% of I10 before the power-down.

| Figure | Limit | ss_hot_low | ff_hot_low | ff_cold_low | ff_cold_high | sf_cold | sf_hot | fs_cold | fs_hot | ss_passives_bcs | ff_passives_wcs | tt_cold_low | ss_cold_high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| bias.ibias_ua |  | 1.1141 | 1.44 | 1.003 | 1.0057 | 0.88517 | 1.2706 | 0.86565 | 1.2444 | 1.0506 | 1.073 | 0.8755 | 0.77671 |
| bias.settle_bias_us |  | 1.6575 | 1.4411 | 1.3384 | 1.2165 | 1.4288 | 1.5305 | 1.4736 | 1.5646 | 1.3891 | 1.5038 | 1.4498 | 1.3856 |
| ota.gain_db | >= 63.5 | 83.662 | 84.127 | 107.86 | 107.38 | 106.58 | 83.527 | 107.61 | 84.307 | 106.27 | 82.533 | 107.15 | 105.91 |
| ota.gm_ratio | >= 3 | 5.4754 | 5.4901 | 5.9489 | 5.9417 | 6.0698 | 5.5923 | 5.8256 | 5.3763 | 6.0549 | 5.3903 | 5.9486 | 5.9281 |
| ota.out_headroom_v | >= 0.3 | 0.51385 | 0.36754 | 0.53723 | 0.51419 | 0.59141 | 0.41069 | 0.63606 | 0.47266 | 0.61384 | 0.40753 | 0.6134 | 0.61509 |
| dc.i10_ua | 9.78 to 10.13 | 10 | 10.021 | 10.004 | 10.004 | 9.9932 | 10.011 | 9.9933 | 10.011 | 9.983 | 10.023 | 9.9933 | 9.9844 |
| dc.i1_ua | 0.97 to 1.02 | 1 | 1.0021 | 1.0004 | 1.0004 | 0.99933 | 1.001 | 0.99934 | 1.0011 | 0.9983 | 1.0023 | 0.99933 | 0.99844 |
| compliance.i10_held_ua | 9.78 to 10.13 | 10 | 10.02 | 10.003 | 10.004 | 9.9932 | 10.01 | 9.9932 | 10.01 | 9.983 | 10.022 | 9.9932 | 9.984 |
| compliance.i1_held_ua | 0.97 to 1.02 | 1 | 1.002 | 1.0003 | 1.0004 | 0.99932 | 1.001 | 0.99933 | 1.001 | 0.9983 | 1.0022 | 0.99932 | 0.9984 |
| loop.pm_deg | >= 55 | 78.632 | 71.867 | 73.744 | 73.672 | 77.417 | 75.714 | 77.382 | 75.677 | 74.077 | 78.389 | 77.406 | 80.059 |
| loop.gm_db | >= 10 | 19.54 | 18.401 | 18.159 | 18.134 | 18.885 | 19.135 | 18.666 | 18.934 | 18.448 | 19.293 | 18.778 | 19.218 |
| startup.settle_us | <= 20 | 0.5208 | 1.6129 | 1.2624 | 1.7564 | 1.064 | 1.2652 | 0.6159 | 1.4154 | 1.9651 | 2.0094 | 0.7641 | 2.0114 |
| startup.i10_final_ua | 9.78 to 10.13 | 10 | 10.021 | 10.003 | 10.004 | 9.9932 | 10.01 | 9.9933 | 10.011 | 9.983 | 10.023 | 9.9933 | 9.9844 |
| startup.i10_peak_ua |  | 11.126 | 10.696 | 11.405 | 10.722 | 11.735 | 10.991 | 11.619 | 10.918 | 11.441 | 11.269 | 11.676 | 11.294 |
| startup.settle_late_us | <= 20 | 5.4714 | 4.6746 | 4.2922 | 4.236 | 4.9041 | 5.1661 | 4.9919 | 5.3842 | 5.1075 | 6.0081 | 4.8928 | 5.0241 |
| startup.i10_late_final_ua | 9.78 to 10.13 | 10 | 10.021 | 10.003 | 10.004 | 9.9932 | 10.01 | 9.9933 | 10.011 | 9.983 | 10.023 | 9.9933 | 9.9844 |
| startup.settle_early_us | <= 20 | 1.5219 | 2.0325 | 1.7191 | 2.2024 | 1.4652 | 2.1299 | 1.3578 | 2.1365 | 0.7499 | 3.0025 | 1.415 | 3.2468 |
| startup.i10_early_final_ua | 9.78 to 10.13 | 10 | 10.021 | 10.003 | 10.004 | 9.9932 | 10.01 | 9.9933 | 10.011 | 9.983 | 10.023 | 9.9933 | 9.9844 |
| startup.i10_early_peak_ua |  | 11.622 | 12.374 | 12.341 | 12.791 | 11.977 | 11.924 | 11.979 | 11.926 | 12.359 | 12.197 | 11.979 | 12.917 |
| slowramp.settle_slow_us | <= 20 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| slowramp.i10_slow_final_ua | 9.78 to 10.13 | 10 | 10.021 | 10.003 | 10.004 | 9.9932 | 10.01 | 9.9933 | 10.011 | 9.983 | 10.023 | 9.9933 | 9.9844 |
| powercycle.settle_cycle_us | <= 20 | 1.7718 | 2.0331 | 1.745 | 2.189 | 1.7319 | 2.2169 | 1.1171 | 2.1676 | 0.5284 | 3.0757 | 1.5652 | 3.2839 |
| powercycle.i10_cycle_final_ua | 9.78 to 10.13 | 10 | 10.021 | 10.003 | 10.004 | 9.9932 | 10.01 | 9.9933 | 10.011 | 9.983 | 10.023 | 9.9933 | 9.9844 |
| line.i10_line_pct | <= 0.2 | 0.019499 | 0.013772 | 0.0091968 | 0.0091968 | 0.011738 | 0.016982 | 0.010267 | 0.014884 | 0.01201 | 0.016266 | 0.010907 | 0.014525 |
| headroom.vdd_min_falling_v |  | 2 | 1.85 | 1.9 | 1.9 | 2.05 | 1.95 | 1.95 | 1.9 | 2.1 | 1.8 | 2 | 2.15 |
| headroom.vdd_min_rising_v |  | 2 | 1.85 | 1.9 | 1.9 | 2.05 | 1.95 | 1.95 | 1.9 | 2.1 | 1.8 | 2 | 2.15 |
| shorted.i10_short_ratio | <= 2.5 | 1.3576 | 1.6405 | 1.6671 | 2.1492 | 1.6682 | 1.6146 | 1.3955 | 1.3968 | 1.6178 | 1.7863 | 1.5036 | 1.7962 |
| shorted.i1_short_ratio | <= 2.5 | 1.3576 | 1.6405 | 1.6671 | 2.1493 | 1.6683 | 1.6146 | 1.3955 | 1.3968 | 1.6178 | 1.7863 | 1.5036 | 1.7963 |
| shorted.settle_short_us | <= 20 | 8.6884 | 5.5529 | 6.3397 | 12.178 | 7.6768 | 6.7868 | 8.2129 | 7.4408 | 6.0085 | 16.425 | 7.8242 | 19.307 |
| shorted.dip_short_pct | <= 5 | 2.9853 | 3.7866 | 2.8863 | 1.4547 | 1.9134 | 2.9076 | 2.9878 | 3.8005 | 3.1465 | 1.6761 | 2.4848 | 0.88382 |
| shorted.settle_partial_us | <= 50 | 8.2163 | 5.6546 | 6.1711 | 4.1422 | 5.8819 | 6.1315 | 9.7126 | 7.6702 | 7.5338 | 5.7645 | 7.4972 | 5.5109 |
| shorted.above_us | <= 10 | 0.45 | 0.746 | 0.68063 | 1.114 | 0.64022 | 0.75 | 0.34924 | 0.45 | 0.71078 | 0.90625 | 0.50577 | 0.63978 |

## Trim variant

| Crossing | Process | Temperature (C) | Supply (V) | Passives | vddd (V) |
|---|---|---|---|---|---|
| ss_hot_low | ss | 125 | 2.7 | wcs | 1.08 |
| ff_hot_low | ff | 125 | 2.7 | bcs | 1.32 |
| ff_cold_low | ff | -40 | 2.7 | bcs | 1.08 |
| ff_cold_high | ff | -40 | 3.6 | bcs | 1.32 |
| sf_cold | sf | -40 | 2.7 | typical | 1.08 |
| sf_hot | sf | 125 | 2.7 | typical | 1.32 |
| fs_cold | fs | -40 | 2.7 | typical | 1.08 |
| fs_hot | fs | 125 | 2.7 | typical | 1.32 |
| ss_passives_bcs | ss | -40 | 2.7 | bcs | 1.08 |
| ff_passives_wcs | ff | 125 | 3.6 | wcs | 1.32 |
| tt_cold_low | tt | -40 | 2.7 | typical | 1.08 |
| ss_cold_high | ss | -40 | 3.6 | wcs | 1.08 |
| sf_cold_high | sf | -40 | 3.6 | typical | 1.08 |

The trim bench searches the code at 27 C and 3.3 V with the crossing's process and passives, then holds it
at the crossing's own supply and temperature and at the other end of -40 C to 125 C. The trimsettle bench
searches again, powers the variant up with that code at the crossing's supply and temperature, steps
the code by 16 and back, and then takes vdda to 0 V for 20 us and back with vddd and the code held.
The last two crossings pair the lowest vddd with the highest vdda when cold,
where the level shifters' pull-downs have the least drive against their cross-coupled loads.

| Figure | Limit | ss_hot_low | ff_hot_low | ff_cold_low | ff_cold_high | sf_cold | sf_hot | fs_cold | fs_hot | ss_passives_bcs | ff_passives_wcs | tt_cold_low | ss_cold_high | sf_cold_high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rstring.tc_box_ppm | <= 60 | 33.701 | 38.235 | 38.235 | 39.173 | 23.062 | 23.061 | 22.973 | 22.973 | 38.017 | 33.612 | 23.014 | 33.696 | 23.698 |
| rstring.rtap64_kohm |  | 134.1 | 108.19 | 108.19 | 108.19 | 121.14 | 121.14 | 121.14 | 121.14 | 108.19 | 134.1 | 121.14 | 134.1 | 121.14 |
| trimloop.pm_deg | >= 55 | 81.655 | 78.102 | 79.857 | 79.987 | 81.677 | 80.023 | 81.716 | 80.085 | 80.168 | 81.63 | 81.705 | 83.18 | 81.758 |
| trimloop.gm_db | >= 10 | 19.769 | 18.931 | 18.934 | 18.997 | 19.51 | 19.468 | 19.34 | 19.307 | 19.212 | 19.672 | 19.429 | 19.86 | 19.566 |
| trim.trim_code | 4 to 123 | 12 | 115 | 115 | 115 | 60 | 60 | 60 | 60 | 115 | 12 | 60 | 12 | 60 |
| trim.i10_trimmed_ua | 9.78 to 10.13 | 9.9932 | 9.9534 | 9.983 | 9.9839 | 9.9562 | 9.9546 | 9.9563 | 9.9548 | 9.9825 | 9.9939 | 9.9563 | 9.9626 | 9.9574 |
| trim.i1_trimmed_ua | 0.97 to 1.02 | 0.99932 | 0.99534 | 0.9983 | 0.99839 | 0.99562 | 0.99546 | 0.99563 | 0.99548 | 0.99825 | 0.99939 | 0.99563 | 0.99626 | 0.99574 |
| trim.i10_trim_error_pct | <= 1 | 0.3882 | 0.4656 | 0.4656 | 0.4666 | 0.4541 | 0.4541 | 0.4521 | 0.4521 | 0.4691 | 0.3727 | 0.4531 | 0.3742 | 0.4477 |
| trim.trim_step_pct | <= 0.3 | 0.22815 | 0.19258 | 0.19258 | 0.19258 | 0.20968 | 0.20968 | 0.20998 | 0.20998 | 0.19265 | 0.22785 | 0.20988 | 0.22815 | 0.20968 |
| trim.trim_nonmonotonic | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| trimsettle.settle_us | <= 20 | 0.5208 | 0.099684 | 0.66154 | 1.1504 | 0.16407 | 0.36313 | 0.19 | 0.31673 | 0.1644 | 2.51 | 0.16417 | 1.8604 | 0.85035 |
| trimsettle.i10_final_ua | 9.78 to 10.13 | 9.9932 | 9.9534 | 9.983 | 9.9839 | 9.9562 | 9.9546 | 9.9563 | 9.9548 | 9.9825 | 9.9939 | 9.9563 | 9.9626 | 9.9574 |
| trimsettle.codestep_settle_us | <= 20 | 0.35458 | 0.26572 | 0.17598 | 0.21213 | 0.22764 | 0.29906 | 0.23065 | 0.29585 | 0.21284 | 0.38117 | 0.2432 | 0.25237 | 0.23667 |
| trimsettle.codestep_pct | 2.5 to 4.5 | 3.5274 | 3.1667 | 3.1859 | 3.1859 | 3.2478 | 3.2471 | 3.2478 | 3.247 | 3.1859 | 3.5284 | 3.2478 | 3.5087 | 3.2478 |
| trimsettle.settle_cycle_us | <= 20 | 1.0708 | 0.10538 | 0.61152 | 1.1004 | 0.164 | 0.36679 | 0.21 | 0.3624 | 0.13234 | 2.47 | 0.16405 | 1.5614 | 0.75036 |
| trimsettle.i10_cycle_final_ua | 9.78 to 10.13 | 9.9932 | 9.9534 | 9.983 | 9.9839 | 9.9562 | 9.9546 | 9.9563 | 9.9548 | 9.9825 | 9.9939 | 9.9563 | 9.9626 | 9.9574 |

## Misses

None.
