# Resistor pin shorted, partly shorted and open, no reference

Written by `make pins`, which ran the dc bench with the board resistor or the reference replaced by the value shown:

- shorted to vssa: `signoff sim benches/crossings.toml dc --corner typical,slow_cold,fast_hot --out build/runs/pins_rext_1 -j 3 --samples 0 --at rext=1`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_rext_1/spec)
- open: `signoff sim benches/crossings.toml dc --corner typical,slow_cold,fast_hot --out build/runs/pins_rext_1e12 -j 3 --samples 0 --at rext=1e12`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_rext_1e12/spec)
- no reference: `signoff sim benches/crossings.toml dc --corner typical,slow_cold,fast_hot --out build/runs/pins_vref_0 -j 3 --samples 0 --at vref=0`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_vref_0/spec)

The signoff lines name the cells that ran on their schematics, and the core ran extracted where it is
not named. The supply current includes both outputs. A run that signoff sim reported as failed shows no figure.

| Case | Corner | I10 (uA) | I1 (uA) | Supply current (uA) |
|---|---|---|---|---|
| shorted to vssa (rext = 1 Ohm) | typical | 15.37 | 1.537 | 46.43 |
| shorted to vssa (rext = 1 Ohm) | slow_cold | 11.63 | 1.163 | 35.24 |
| shorted to vssa (rext = 1 Ohm) | fast_hot | 21.95 | 2.195 | 66.31 |
| open (rext = 1e12 Ohm) | typical | 8.089e-06 | 8.771e-07 | 10.8 |
| open (rext = 1e12 Ohm) | slow_cold | 4.325e-06 | 8.272e-07 | 8.338 |
| open (rext = 1e12 Ohm) | fast_hot | 0.0006083 | 5.802e-05 | 15.39 |
| no reference (vref = 0 V) | typical | 2.735 | 0.2735 | 18.14 |
| no reference (vref = 0 V) | slow_cold | 3.793 | 0.3793 | 17.48 |
| no reference (vref = 0 V) | fast_hot | 1.003 | 0.1003 | 19.73 |

With the pin shorted the OTA pulls the gate bank down until the limiter (amris_limit) holds the outputs.
With the pin open the outputs turn off. With no reference the outputs are neither off nor regulated,
and the rows above give their values.

## Partial shorts

The same target ran the shorted bench with its two partial-short cases set to the pin resistances below,
each with a window of 400 us after the step in place of the bench's 100 us:

- 10 kOhm, 20 kOhm: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_0 -j 3 --samples 0 --at half_ohm=10000 --at near_ohm=20000 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_0/spec)
- 30 kOhm, 40 kOhm: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_1 -j 3 --samples 0 --at half_ohm=30000 --at near_ohm=40000 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_1/spec)
- 50 kOhm, 60 kOhm: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_2 -j 3 --samples 0 --at half_ohm=50000 --at near_ohm=60000 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_2/spec)
- 70 kOhm, 80 kOhm: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_3 -j 3 --samples 0 --at half_ohm=70000 --at near_ohm=80000 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_3/spec)
- 100 kOhm, 120 kOhm: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_4 -j 3 --samples 0 --at half_ohm=100000 --at near_ohm=120000 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_4/spec)
- 0.5 R_th, 0.8 R_th: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_5 -j 3 --samples 0 --at half=0.5 --at near=0.8 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_5/spec)
- 0.9 R_th, 0.95 R_th: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_6 -j 3 --samples 0 --at half=0.9 --at near=0.95 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_6/spec)
- 1.05 R_th: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_7 -j 3 --samples 0 --at half=1.05 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_7/spec)

Each run shorts the pin by 1 Ohm once the macro regulates and takes R_th as the board resistor over the
I10 ratio that it holds, then regulates again and steps the pin 30 us after power-up from the board
resistor to the case's resistance, set by a switched resistor in parallel. A case above the board
resistor, or within 0.1% under it, takes no step and keeps the board resistor. The final I10 is the mean
of the last 10 us over the regulated I10 of the 1 Ohm run. The settling is the time after the step until
I10 stays within 1% of that mean, and a case in which I10 still moves by 0.1%, or lim by 2 mV, over the
last 10 us is marked not settled. The 1 Ohm case is the bench's short after regulation, judged over 100 us.

### typical, R_th = 78.10 kOhm

| Case | Pin (kOhm) | Pin / R_th | Final I10 / regulated | Settling (us) | Above 2.5x (us) |
|---|---|---|---|---|---|
| 1 Ohm | 0.001 | 0.000 | 1.536 | 7.4 | 1.4 |
| 10 kOhm | 10.00 | 0.128 | 1.536 | 6.8 | 1.3 |
| 20 kOhm | 20.00 | 0.256 | 1.536 | 6.2 | 1.3 |
| 30 kOhm | 30.00 | 0.384 | 1.536 | 6.7 | 1.4 |
| 0.5 R_th | 39.05 | 0.500 | 1.536 | 7.2 | 1.9 |
| 40 kOhm | 40.00 | 0.512 | 1.536 | 7.3 | 1.9 |
| 50 kOhm | 50.00 | 0.640 | 1.536 | 8.5 | 0.0 |
| 60 kOhm | 60.00 | 0.768 | 1.536 | 10.5 | 0.0 |
| 0.8 R_th | 62.48 | 0.800 | 1.536 | 12.2 | 0.0 |
| 70 kOhm | 70.00 | 0.896 | 1.534 | 22.6 | 0.0 |
| 0.9 R_th | 70.29 | 0.900 | 1.534 | 23.3 | 0.0 |
| 0.95 R_th | 74.20 | 0.950 | 1.532 | 40.5 | 0.0 |
| 80 kOhm | 80.00 | 1.024 | 1.500 | 0.9 | 0.0 |
| 1.05 R_th | 82.01 | 1.050 | 1.463 | 0.9 | 0.0 |
| 100 kOhm | 100.00 | 1.280 | 1.200 | 0.5 | 0.0 |
| 120 kOhm | 120.00 | 1.536 | 1.000 | 0.0 | 0.0 |

### slow_cold, R_th = 103.12 kOhm

| Case | Pin (kOhm) | Pin / R_th | Final I10 / regulated | Settling (us) | Above 2.5x (us) |
|---|---|---|---|---|---|
| 1 Ohm | 0.001 | 0.000 | 1.165 | 10.1 | 0.7 |
| 10 kOhm | 10.00 | 0.097 | 1.165 | 9.5 | 0.7 |
| 20 kOhm | 20.00 | 0.194 | 1.165 | 8.8 | 0.7 |
| 30 kOhm | 30.00 | 0.291 | 1.165 | 8.0 | 0.7 |
| 40 kOhm | 40.00 | 0.388 | 1.165 | 8.4 | 0.7 |
| 50 kOhm | 50.00 | 0.485 | 1.165 | 8.9 | 0.0 |
| 0.5 R_th | 51.56 | 0.500 | 1.165 | 8.9 | 0.0 |
| 60 kOhm | 60.00 | 0.582 | 1.165 | 9.6 | 0.0 |
| 70 kOhm | 70.00 | 0.679 | 1.165 | 9.4 | 0.0 |
| 80 kOhm | 80.00 | 0.776 | 1.165 | 14.5 | 0.0 |
| 0.8 R_th | 82.50 | 0.800 | 1.165 | 16.5 | 0.0 |
| 0.9 R_th | 92.81 | 0.900 | 1.164 | 32.8 | 0.0 |
| 0.95 R_th | 97.97 | 0.950 | 1.164 | 60.6 | 0.0 |
| 100 kOhm | 100.00 | 0.970 | 1.164 | 90.5 | 0.0 |
| 1.05 R_th | 108.28 | 1.050 | 1.109 | 0.5 | 0.0 |
| 120 kOhm | 120.12 | 1.165 | 1.000 | 0.0 | 0.0 |

### fast_hot, R_th = 54.74 kOhm

| Case | Pin (kOhm) | Pin / R_th | Final I10 / regulated | Settling (us) | Above 2.5x (us) |
|---|---|---|---|---|---|
| 1 Ohm | 0.001 | 0.000 | 2.190 | 5.2 | 1.8 |
| 10 kOhm | 10.00 | 0.183 | 2.190 | 4.7 | 1.8 |
| 20 kOhm | 20.00 | 0.365 | 2.190 | 5.0 | 1.9 |
| 0.5 R_th | 27.37 | 0.500 | 2.190 | 5.5 | 2.2 |
| 30 kOhm | 30.00 | 0.548 | 2.190 | 5.7 | 2.4 |
| 40 kOhm | 40.00 | 0.731 | 2.189 | 5.7 | 3.9 |
| 0.8 R_th | 43.79 | 0.800 | 2.188 | 7.4 | 5.1 |
| 0.9 R_th | 49.26 | 0.900 | 2.186 | 13.1 | 0.0 |
| 50 kOhm | 50.00 | 0.913 | 2.185 | 14.6 | 0.0 |
| 0.95 R_th | 52.00 | 0.950 | 2.183 | 21.7 | 0.0 |
| 1.05 R_th | 57.47 | 1.050 | 2.085 | 1.6 | 0.0 |
| 60 kOhm | 60.00 | 1.096 | 1.997 | 1.4 | 0.0 |
| 70 kOhm | 70.00 | 1.279 | 1.712 | 0.7 | 0.0 |
| 80 kOhm | 80.00 | 1.462 | 1.498 | 0.7 | 0.0 |
| 100 kOhm | 100.00 | 1.827 | 1.199 | 0.6 | 0.0 |
| 120 kOhm | 119.88 | 2.190 | 1.000 | 0.0 | 0.0 |

## Outside the partial-short rows

Cases with a settling time above 50 us or more than 10 us above 2.5 times the
regulated I10, the bounds of the rows shorted_partial_settle and shorted_above:

- 0.95 R_th at slow_cold: settling 60.6 us
- 100 kOhm at slow_cold: settling 90.5 us
