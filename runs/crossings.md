# Crossings

Written by `make crossings`, which ran `signoff sim benches/crossings.toml bias ota dc compliance loop startup slowramp line headroom shorted --corner ss_hot_low,ff_hot_low,ff_cold_low,ff_cold_high,sf_cold,sf_hot,fs_cold,fs_hot,ss_passives_bcs,ff_passives_wcs --out build/runs/crossings -j 4 --samples 0`
and `signoff sim benches/crossings_trim.toml rstring trimloop trim trimsettle --corner ss_hot_low,ff_hot_low,ff_cold_low,ff_cold_high,sf_cold,sf_hot,fs_cold,fs_hot,ss_passives_bcs,ff_passives_wcs,ss_cold_high,sf_cold_high --out build/runs/crossings_trim_pre -j 4 --samples 0`.
signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/crossings/spec
and for the trim variant: Not a sign-off. Schematic of amris_rtrim, amris_bias; runs in build/runs/crossings_trim_pre/spec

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

The signoff line at the top names the cells that ran on their schematics, and the core ran extracted where it
is not named. The bias bench holds the bias block alone, and the ota bench includes the OTA's schematic itself,
so neither holds the core.

A figure outside the limit of its row is marked miss, and a run that printed no figure is marked
no figure, as is a run that signoff sim reported as failed. The compliance bench holds both outputs at
vdda - 0.75 V. The headroom bench steps the supply down from 2.8 V to 1.8 V and back up in 50 mV steps,
and gives on each staircase the lowest step from which I10 stays within 0.2% of its value at the
crossing's own supply. A figure of 1.8 V is the bottom step, so it is an upper bound. The shorted bench
shorts the resistor pin with 1 Ohm once the macro regulates and again before power-up, and gives the
larger ratio of the shorted to the regulated current and the longer settling time of the two runs.

| Figure | Limit | ss_hot_low | ff_hot_low | ff_cold_low | ff_cold_high | sf_cold | sf_hot | fs_cold | fs_hot | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| bias.ibias_ua |  | 1.1141 | 1.44 | 1.003 | 1.0057 | 0.88517 | 1.2706 | 0.86565 | 1.2444 | 1.0506 | 1.073 |
| bias.settle_bias_us |  | 1.7847 | 1.5016 | 1.4403 | 1.2856 | 1.5418 | 1.6221 | 1.5935 | 1.6612 | 1.515 | 1.553 |
| ota.gain_db | >= 63.5 | 83.661 | 84.127 | 107.86 | 107.38 | 106.58 | 83.527 | 107.61 | 84.307 | 106.27 | 82.533 |
| ota.gm_ratio | >= 3 | 5.4754 | 5.4901 | 5.9489 | 5.9417 | 6.0698 | 5.5923 | 5.8256 | 5.3763 | 6.0549 | 5.3903 |
| ota.out_headroom_v | >= 0.3 | 0.51385 | 0.36754 | 0.53723 | 0.51418 | 0.59142 | 0.41069 | 0.63606 | 0.47266 | 0.61384 | 0.40753 |
| dc.i10_ua | 9.78 to 10.13 | 10 | 10.021 | 10.004 | 10.004 | 9.9932 | 10.011 | 9.9933 | 10.011 | 9.983 | 10.023 |
| dc.i1_ua | 0.97 to 1.02 | 1 | 1.0021 | 1.0004 | 1.0004 | 0.99933 | 1.001 | 0.99934 | 1.0011 | 0.9983 | 1.0023 |
| compliance.i10_held_ua | 9.78 to 10.13 | 10 | 10.02 | 10.003 | 10.004 | 9.9932 | 10.01 | 9.9932 | 10.01 | 9.983 | 10.022 |
| compliance.i1_held_ua | 0.97 to 1.02 | 1 | 1.002 | 1.0003 | 1.0004 | 0.99932 | 1.001 | 0.99933 | 1.001 | 0.9983 | 1.0022 |
| loop.pm_deg | >= 55 | 78.629 | 71.865 | 73.747 | 73.677 | 77.421 | 75.712 | 77.388 | 75.676 | 74.081 | 78.383 |
| loop.gm_db | >= 10 | 19.537 | 18.4 | 18.156 | 18.13 | 18.88 | 19.133 | 18.66 | 18.932 | 18.445 | 19.29 |
| startup.settle_us | <= 20 | 1.9145 | 2.3414 | 1.4938 | 1.9414 | 2.0256 | 2.5643 | 2.5088 | 2.9482 | 3.1642 | 2.8814 |
| startup.i10_final_ua | 9.78 to 10.13 | 10 | 10.021 | 10.003 | 10.004 | 9.9932 | 10.01 | 9.9933 | 10.011 | 9.983 | 10.023 |
| startup.i10_peak_ua |  | 20.105 | 20.497 | 16.121 | 12.187 | 16.099 | 20.961 | 15.965 | 20.935 | 12.527 | 18.818 |
| startup.settle_late_us | <= 20 | 5.4322 | 4.7033 | 4.2755 | 4.2351 | 4.6621 | 5.1727 | 4.9192 | 5.3655 | 3.9856 | 6.0049 |
| startup.i10_late_final_ua | 9.78 to 10.13 | 10 | 10.021 | 10.003 | 10.004 | 9.9932 | 10.01 | 9.9933 | 10.011 | 9.983 | 10.023 |
| startup.settle_early_us | <= 20 | 1.9054 | 2.49 | 1.3428 | 2.39 | 1.9637 | 2.7304 | 2.51 | 2.9907 | 3.1623 | 4.01 |
| startup.i10_early_final_ua | 9.78 to 10.13 | 10 | 10.021 | 10.003 | 10.004 | 9.9932 | 10.01 | 9.9933 | 10.011 | 9.983 | 10.023 |
| startup.i10_early_peak_ua |  | 20.109 | 21.759 | 16.921 | 19.147 | 16.371 | 21.44 | 15.978 | 21.069 | 12.541 | 22.632 |
| slowramp.settle_slow_us | <= 20 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| slowramp.i10_slow_final_ua | 9.78 to 10.13 | 10 | 10.021 | 10.003 | 10.004 | 9.9932 | 10.01 | 9.9933 | 10.011 | 9.983 | 10.023 |
| line.i10_line_pct | <= 0.2 | 0.019499 | 0.013772 | 0.0091968 | 0.0091968 | 0.011738 | 0.016982 | 0.010267 | 0.014884 | 0.01201 | 0.016266 |
| headroom.vdd_min_falling_v |  | 2 | 1.85 | 1.9 | 1.9 | 2.05 | 1.95 | 1.95 | 1.9 | 2.1 | 1.8 |
| headroom.vdd_min_rising_v |  | 2 | 1.85 | 1.9 | 1.9 | 2.05 | 1.95 | 1.95 | 1.9 | 2.1 | 1.8 |
| shorted.i10_short_ratio | <= 2.5 | 1.7449 | 2.2552 | 1.5582 | 1.6329 | 1.3763 | 1.9911 | 1.3413 | 1.9482 | 1.6378 | 1.6866 |
| shorted.i1_short_ratio | <= 2.5 | 1.745 | 2.2552 | 1.5582 | 1.6329 | 1.3763 | 1.9911 | 1.3413 | 1.9482 | 1.6378 | 1.6866 |
| shorted.settle_short_us | <= 20 | 11.393 | 7.4062 | 6.157 | 7.7192 | 7.4815 | 9.1725 | 8.1352 | 9.402 | 8.2469 | 12.745 |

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
| ss_cold_high | ss | -40 | 3.6 | wcs | 1.08 |
| sf_cold_high | sf | -40 | 3.6 | typical | 1.08 |

The trim bench searches the code at 27 C and 3.3 V with the crossing's process and passives, then holds it
at the crossing's own supply and temperature and at the other end of -40 C to 125 C. The trimsettle bench
searches again, powers the variant up with that code at the crossing's supply and temperature, and steps
the code by 16 and back. The last two crossings pair the lowest vddd with the highest vdda when cold,
where the level shifters' pull-downs have the least drive against their cross-coupled loads.

| Figure | Limit | ss_hot_low | ff_hot_low | ff_cold_low | ff_cold_high | sf_cold | sf_hot | fs_cold | fs_hot | ss_passives_bcs | ff_passives_wcs | ss_cold_high | sf_cold_high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rstring.tc_box_ppm | <= 60 | 33.701 | 38.235 | 38.235 | 39.173 | 23.062 | 23.061 | 22.973 | 22.973 | 38.017 | 33.612 | 33.696 | 23.698 |
| rstring.rtap64_kohm |  | 134.1 | 108.19 | 108.19 | 108.19 | 121.14 | 121.14 | 121.14 | 121.14 | 108.19 | 134.1 | 134.1 | 121.14 |
| trimloop.pm_deg | >= 55 | 81.655 | 78.102 | - no figure | 79.987 | - no figure | 80.023 | 81.716 | 80.085 | 80.168 | 81.63 | 83.18 | 81.758 |
| trimloop.gm_db | >= 10 | 19.769 | 18.931 | - no figure | 18.997 | - no figure | 19.468 | 19.34 | 19.307 | 19.212 | 19.672 | 19.86 | 19.566 |
| trim.trim_code | 4 to 123 | 12 | 115 | 115 | 115 | 60 | 60 | 60 | 60 | 115 | 12 | 12 | 60 |
| trim.i10_trimmed_ua | 9.78 to 10.13 | 9.9932 | 9.9534 | 9.983 | 9.9839 | 9.9562 | 9.9546 | 9.9563 | 9.9548 | 9.9825 | 9.9939 | 9.9626 | 9.9574 |
| trim.i1_trimmed_ua | 0.97 to 1.02 | 0.99932 | 0.99534 | 0.9983 | 0.99839 | 0.99562 | 0.99546 | 0.99563 | 0.99548 | 0.99825 | 0.99939 | 0.99626 | 0.99574 |
| trim.i10_trim_error_pct | <= 1 | 0.3882 | 0.4656 | 0.4656 | 0.4666 | 0.4541 | 0.4541 | 0.4521 | 0.4521 | 0.4691 | 0.3727 | 0.3742 | 0.4477 |
| trim.trim_step_pct | <= 0.3 | 0.22823 | 0.19258 | 0.19258 | 0.19258 | 0.21047 | 0.21047 | 0.20978 | 0.20978 | 0.19258 | 0.22823 | 0.22823 | 0.21047 |
| trim.trim_nonmonotonic | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| trimsettle.settle_us | <= 20 | 1.6075 | 0.26238 | 0.93374 | 1.1831 | 1.6656 | 1.2732 | 2.1443 | 1.6362 | 2.4298 | 2.7309 | 2.2131 | 0.99942 |
| trimsettle.i10_final_ua | 9.78 to 10.13 | 9.9932 | 9.9534 | 9.983 | 9.9839 | 9.9562 | 9.9546 | 9.9563 | 9.9548 | 9.9825 | 9.9939 | 9.9626 | 9.9574 |
| trimsettle.codestep_settle_us | <= 20 | 0.35547 | 0.26607 | 0.17598 | 0.21213 | 0.22793 | 0.29899 | 0.23064 | 0.30348 | 0.21284 | 0.36574 | 0.26633 | 0.237 |
| trimsettle.codestep_pct | 2.5 to 4.5 | 3.5274 | 3.1667 | 3.1859 | 3.1859 | 3.2478 | 3.2471 | 3.2478 | 3.247 | 3.1859 | 3.5284 | 3.5087 | 3.2478 |

## Misses

- trimloop.pm_deg at ff_cold_low: no figure
- trimloop.pm_deg at sf_cold: no figure
- trimloop.gm_db at ff_cold_low: no figure
- trimloop.gm_db at sf_cold: no figure
