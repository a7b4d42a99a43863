# Resistor pin shorted, partly shorted and open, no reference

Written by `make pins`, which ran the dc bench with the board resistor or the reference replaced by the value shown:

- shorted to vssa: `signoff sim benches/crossings.toml dc --corner typical,slow_cold,fast_hot --out build/runs/pins_rext_1 -j 6 --samples 0 --at rext=1`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_rext_1/spec)
- open: `signoff sim benches/crossings.toml dc --corner typical,slow_cold,fast_hot --out build/runs/pins_rext_1e12 -j 6 --samples 0 --at rext=1e12`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_rext_1e12/spec)
- no reference: `signoff sim benches/crossings.toml dc --corner typical,slow_cold,fast_hot --out build/runs/pins_vref_0 -j 6 --samples 0 --at vref=0`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_vref_0/spec)

The signoff lines name the cells that ran on their schematics, and the core ran extracted where it is
not named. The supply current includes both outputs. A run that signoff sim reported as failed shows no figure.

| Case | Corner | I10 (uA) | I1 (uA) | Supply current (uA) |
|---|---|---|---|---|
| shorted to vssa (rext = 1 Ohm) | typical | 17.65 | 1.765 | 51.1 |
| shorted to vssa (rext = 1 Ohm) | slow_cold | 13.58 | 1.358 | 39.28 |
| shorted to vssa (rext = 1 Ohm) | fast_hot | 20.35 | 2.035 | 62.72 |
| open (rext = 1e12 Ohm) | typical | 9.692e-06 | 3.057e-07 | 10.97 |
| open (rext = 1e12 Ohm) | slow_cold | 4.273e-06 | 8.073e-07 | 8.433 |
| open (rext = 1e12 Ohm) | fast_hot | 0.0006088 | 5.819e-05 | 15.58 |
| no reference (vref = 0 V) | typical | 2.734 | 0.2734 | 18.03 |
| no reference (vref = 0 V) | slow_cold | 3.72 | 0.372 | 17.24 |
| no reference (vref = 0 V) | fast_hot | 1.002 | 0.1002 | 19.59 |

With the pin shorted the OTA pulls the gate bank down until the limiter (amris_limit) holds the outputs.
With the pin open the outputs turn off. With no reference the outputs are neither off nor regulated,
and the rows above give their values.

## Partial shorts

The same target ran the shorted bench with its two partial-short cases set to the pin resistances below,
each with a window of 400 us after the step in place of the bench's 100 us:

- 10 kOhm, 20 kOhm: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_0 -j 6 --samples 0 --at half_ohm=10000 --at near_ohm=20000 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_0/spec)
- 30 kOhm, 40 kOhm: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_1 -j 6 --samples 0 --at half_ohm=30000 --at near_ohm=40000 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_1/spec)
- 50 kOhm, 60 kOhm: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_2 -j 6 --samples 0 --at half_ohm=50000 --at near_ohm=60000 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_2/spec)
- 70 kOhm, 80 kOhm: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_3 -j 6 --samples 0 --at half_ohm=70000 --at near_ohm=80000 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_3/spec)
- 100 kOhm, 120 kOhm: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_4 -j 6 --samples 0 --at half_ohm=100000 --at near_ohm=120000 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_4/spec)
- 0.5 R_th, 0.8 R_th: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_5 -j 6 --samples 0 --at half=0.5 --at near=0.8 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_5/spec)
- 0.9 R_th, 0.95 R_th: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_6 -j 6 --samples 0 --at half=0.9 --at near=0.95 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_6/spec)
- 1.05 R_th: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_7 -j 6 --samples 0 --at half=1.05 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_7/spec)

Each run shorts the pin by 1 Ohm once the macro regulates and takes R_th as the board resistor over the
I10 ratio that it holds, then regulates again and steps the pin 30 us after power-up from the board
resistor to the case's resistance, set by a switched resistor in parallel. A case above the board
resistor, or within 0.1% under it, takes no step and keeps the board resistor. The final I10 is the mean
of the last 10 us over the regulated I10 of the 1 Ohm run. The settling is the time after the step until
I10 stays within 1% of that mean, and a case in which I10 still moves by 0.1%, or lim by 2 mV, over the
last 10 us is marked not settled. The 1 Ohm case is the bench's short after regulation, judged over 100 us.

### typical, R_th = 68.00 kOhm

| Case | Pin (kOhm) | Pin / R_th | Final I10 / regulated | Settling (us) | Above 2.5x (us) |
|---|---|---|---|---|---|
| 1 Ohm | 0.001 | 0.000 | 1.765 | 7.0 | 0.8 |
| 10 kOhm | 10.00 | 0.147 | 1.765 | 6.1 | 0.8 |
| 20 kOhm | 20.00 | 0.294 | 1.765 | 4.1 | 0.8 |
| 30 kOhm | 30.00 | 0.441 | 1.765 | 3.7 | 0.8 |
| 0.5 R_th | 34.00 | 0.500 | 1.765 | 3.7 | 0.8 |
| 40 kOhm | 40.00 | 0.588 | 1.765 | 3.9 | 1.0 |
| 50 kOhm | 50.00 | 0.735 | 1.762 | 4.4 | 0.0 |
| 0.8 R_th | 54.40 | 0.800 | 1.751 | 4.8 | 0.0 |
| 60 kOhm | 60.00 | 0.882 | 1.721 | 5.5 | 0.0 |
| 0.9 R_th | 61.20 | 0.900 | 1.713 | 5.7 | 0.0 |
| 0.95 R_th | 64.60 | 0.950 | 1.686 | 6.4 | 0.0 |
| 70 kOhm | 70.00 | 1.029 | 1.632 | 7.8 | 0.0 |
| 1.05 R_th | 71.40 | 1.050 | 1.615 | 8.2 | 0.0 |
| 80 kOhm | 80.00 | 1.177 | 1.490 | 1.0 | 0.0 |
| 100 kOhm | 100.00 | 1.471 | 1.200 | 0.5 | 0.0 |
| 120 kOhm | 120.00 | 1.765 | 1.000 | 0.0 | 0.0 |

### slow_cold, R_th = 88.29 kOhm

| Case | Pin (kOhm) | Pin / R_th | Final I10 / regulated | Settling (us) | Above 2.5x (us) |
|---|---|---|---|---|---|
| 1 Ohm | 0.001 | 0.000 | 1.361 | 9.5 | 0.2 |
| 10 kOhm | 10.00 | 0.113 | 1.361 | 8.6 | 0.2 |
| 20 kOhm | 20.00 | 0.227 | 1.361 | 7.5 | 0.2 |
| 30 kOhm | 30.00 | 0.340 | 1.361 | 5.3 | 0.2 |
| 40 kOhm | 40.00 | 0.453 | 1.361 | 4.6 | 0.2 |
| 0.5 R_th | 44.15 | 0.500 | 1.361 | 4.6 | 0.0 |
| 50 kOhm | 50.00 | 0.566 | 1.361 | 4.6 | 0.0 |
| 60 kOhm | 60.00 | 0.680 | 1.360 | 5.1 | 0.0 |
| 70 kOhm | 70.00 | 0.793 | 1.359 | 6.5 | 0.0 |
| 0.8 R_th | 70.63 | 0.800 | 1.358 | 6.6 | 0.0 |
| 0.9 R_th | 79.46 | 0.900 | 1.339 | 9.1 | 0.0 |
| 80 kOhm | 80.00 | 0.906 | 1.337 | 9.4 | 0.0 |
| 0.95 R_th | 83.88 | 0.950 | 1.322 | 11.7 | 0.0 |
| 1.05 R_th | 92.71 | 1.050 | 1.272 | 27.5 | 0.0 |
| 100 kOhm | 100.00 | 1.133 | 1.201 | 0.8 | 0.0 |
| 120 kOhm | 120.12 | 1.360 | 1.000 | 0.0 | 0.0 |

### fast_hot, R_th = 59.04 kOhm

| Case | Pin (kOhm) | Pin / R_th | Final I10 / regulated | Settling (us) | Above 2.5x (us) |
|---|---|---|---|---|---|
| 1 Ohm | 0.001 | 0.000 | 2.031 | 4.9 | 1.1 |
| 10 kOhm | 10.00 | 0.169 | 2.031 | 4.4 | 1.1 |
| 20 kOhm | 20.00 | 0.339 | 2.031 | 3.9 | 1.1 |
| 0.5 R_th | 29.52 | 0.500 | 2.030 | 3.0 | 1.2 |
| 30 kOhm | 30.00 | 0.508 | 2.030 | 3.0 | 1.2 |
| 40 kOhm | 40.00 | 0.678 | 2.023 | 3.5 | 1.4 |
| 0.8 R_th | 47.23 | 0.800 | 1.988 | 4.0 | 0.0 |
| 50 kOhm | 50.00 | 0.847 | 1.967 | 4.4 | 0.0 |
| 0.9 R_th | 53.13 | 0.900 | 1.938 | 4.8 | 0.0 |
| 0.95 R_th | 56.08 | 0.950 | 1.907 | 5.2 | 0.0 |
| 60 kOhm | 60.00 | 1.016 | 1.858 | 5.9 | 0.0 |
| 1.05 R_th | 61.99 | 1.050 | 1.830 | 6.3 | 0.0 |
| 70 kOhm | 70.00 | 1.186 | 1.691 | 6.6 | 0.0 |
| 80 kOhm | 80.00 | 1.355 | 1.497 | 0.7 | 0.0 |
| 100 kOhm | 100.00 | 1.694 | 1.199 | 0.6 | 0.0 |
| 120 kOhm | 119.88 | 2.031 | 1.000 | 0.0 | 0.0 |

## Outside the partial-short rows

Cases with a settling time above 50 us or more than 10 us above 2.5 times the
regulated I10, the bounds of the rows shorted_partial_settle and shorted_above:

None.
