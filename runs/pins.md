# Resistor pin shorted, partly shorted and open, no reference

Written by `make pins`, which ran the dc bench with the board resistor or the reference replaced by the value shown:

- shorted to vssa: `signoff sim benches/crossings.toml dc --corner typical,slow_cold,fast_hot --out build/runs/pins_rext_1 -j 2 --samples 0 --at rext=1`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_rext_1/spec)
- open: `signoff sim benches/crossings.toml dc --corner typical,slow_cold,fast_hot --out build/runs/pins_rext_1e12 -j 2 --samples 0 --at rext=1e12`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_rext_1e12/spec)
- no reference: `signoff sim benches/crossings.toml dc --corner typical,slow_cold,fast_hot --out build/runs/pins_vref_0 -j 2 --samples 0 --at vref=0`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_vref_0/spec)

The signoff lines name the cells that ran on their schematics, and the core ran extracted where it is
not named. The supply current includes both outputs. A run that signoff sim reported as failed shows no figure.

| Case | Corner | I10 (uA) | I1 (uA) | Supply current (uA) |
|---|---|---|---|---|
| shorted to vssa (rext = 1 Ohm) | typical | 15.83 | 1.583 | 47.42 |
| shorted to vssa (rext = 1 Ohm) | slow_cold | 11.99 | 1.199 | 36.01 |
| shorted to vssa (rext = 1 Ohm) | fast_hot | 22.62 | 2.262 | 67.74 |
| open (rext = 1e12 Ohm) | typical | 7.939e-06 | 9.284e-07 | 10.7 |
| open (rext = 1e12 Ohm) | slow_cold | 4.327e-06 | 8.276e-07 | 8.268 |
| open (rext = 1e12 Ohm) | fast_hot | 0.0006084 | 5.804e-05 | 15.25 |
| no reference (vref = 0 V) | typical | 2.735 | 0.2735 | 18.06 |
| no reference (vref = 0 V) | slow_cold | 3.793 | 0.3793 | 17.43 |
| no reference (vref = 0 V) | fast_hot | 1.002 | 0.1003 | 19.6 |

With the pin shorted the OTA pulls the gate bank down until the limiter (amris_limit) holds the outputs.
With the pin open the outputs turn off. With no reference the outputs are neither off nor regulated,
and the rows above give their values.

## Partial shorts

The same target ran the shorted bench with its two partial-short cases set to the pin resistances below,
each with a window of 400 us after the step in place of the bench's 100 us:

- 10 kOhm, 20 kOhm: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_0 -j 2 --samples 0 --at half_ohm=10000 --at near_ohm=20000 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_0/spec)
- 30 kOhm, 40 kOhm: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_1 -j 2 --samples 0 --at half_ohm=30000 --at near_ohm=40000 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_1/spec)
- 50 kOhm, 60 kOhm: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_2 -j 2 --samples 0 --at half_ohm=50000 --at near_ohm=60000 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_2/spec)
- 70 kOhm, 80 kOhm: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_3 -j 2 --samples 0 --at half_ohm=70000 --at near_ohm=80000 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_3/spec)
- 100 kOhm, 120 kOhm: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_4 -j 2 --samples 0 --at half_ohm=100000 --at near_ohm=120000 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_4/spec)
- 0.5 R_th, 0.8 R_th: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_5 -j 2 --samples 0 --at half=0.5 --at near=0.8 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_5/spec)
- 0.9 R_th, 0.95 R_th: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_6 -j 2 --samples 0 --at half=0.9 --at near=0.95 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_6/spec)
- 1.05 R_th: `signoff sim benches/crossings.toml shorted --corner typical,slow_cold,fast_hot --out build/runs/pins_sweep_7 -j 2 --samples 0 --at half=1.05 --at window=0.0004`
  (signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/pins_sweep_7/spec)

Each run shorts the pin by 1 Ohm once the macro regulates and takes R_th as the board resistor over the
I10 ratio that it holds, then regulates again and steps the pin 30 us after power-up from the board
resistor to the case's resistance, set by a switched resistor in parallel. A case above the board
resistor, or within 0.1% under it, takes no step and keeps the board resistor. The final I10 is the mean
of the last 10 us over the regulated I10 of the 1 Ohm run. The settling is the time after the step until
I10 stays within 1% of that mean, and a case in which I10 still moves by 0.1%, or lim by 2 mV, over the
last 10 us is marked not settled. The 1 Ohm case is the bench's short after regulation, judged over 100 us.

### typical, R_th = 75.79 kOhm

| Case | Pin (kOhm) | Pin / R_th | Final I10 / regulated | Settling (us) | Above 2.5x (us) |
|---|---|---|---|---|---|
| 1 Ohm | 0.001 | 0.000 | 1.583 | 9.0 | 4.7 |
| 10 kOhm | 10.00 | 0.132 | 1.583 | 8.3 | 4.6 |
| 20 kOhm | 20.00 | 0.264 | 1.583 | 11.1 | 5.2 |
| 30 kOhm | 30.00 | 0.396 | 1.583 | 13.7 | 7.3 |
| 0.5 R_th | 37.89 | 0.500 | 1.583 | 18.0 | 11.3 |
| 40 kOhm | 40.00 | 0.528 | 1.583 | 19.7 | 12.7 |
| 50 kOhm | 50.00 | 0.660 | 1.583 | 29.6 | 0.0 |
| 60 kOhm | 60.00 | 0.792 | 1.583 | 58.3 | 0.0 |
| 0.8 R_th | 60.63 | 0.800 | 1.583 | 61.2 | 0.0 |
| 0.9 R_th | 68.21 | 0.900 | 1.581 | 125.7 | 0.0 |
| 70 kOhm | 70.00 | 0.924 | 1.581 | 159.7 | 0.0 |
| 0.95 R_th | 72.00 | 0.950 | 1.580 | 224.4 | 0.0 |
| 1.05 R_th | 79.58 | 1.050 | 1.508 | 1.0 | 0.0 |
| 80 kOhm | 80.00 | 1.056 | 1.500 | 1.0 | 0.0 |
| 100 kOhm | 100.00 | 1.319 | 1.200 | 1.1 | 0.0 |
| 120 kOhm | 120.00 | 1.583 | 1.000 | 0.0 | 0.0 |

### slow_cold, R_th = 100.00 kOhm

| Case | Pin (kOhm) | Pin / R_th | Final I10 / regulated | Settling (us) | Above 2.5x (us) |
|---|---|---|---|---|---|
| 1 Ohm | 0.001 | 0.000 | 1.201 | 10.5 | 3.8 |
| 10 kOhm | 10.00 | 0.100 | 1.201 | 8.9 | 3.9 |
| 20 kOhm | 20.00 | 0.200 | 1.201 | 11.3 | 3.9 |
| 30 kOhm | 30.00 | 0.300 | 1.201 | 13.8 | 4.5 |
| 40 kOhm | 40.00 | 0.400 | 1.201 | 16.3 | 6.6 |
| 50 kOhm | 50.00 | 0.500 | 1.201 | 21.0 | 0.0 |
| 0.5 R_th | 50.00 | 0.500 | 1.201 | 21.0 | 0.0 |
| 60 kOhm | 60.00 | 0.600 | 1.201 | 29.6 | 0.0 |
| 70 kOhm | 70.00 | 0.700 | 1.201 | 41.8 | 0.0 |
| 80 kOhm | 80.00 | 0.800 | 1.201 | 72.6 | 0.0 |
| 0.8 R_th | 80.00 | 0.800 | 1.201 | 72.6 | 0.0 |
| 0.9 R_th | 90.00 | 0.900 | 1.201 | 154.3 | 0.0 |
| 0.95 R_th | 95.00 | 0.950 | 1.200 | 289.9 | 0.0 |
| 100 kOhm | 100.00 | 1.000 | 1.201 | not settled in 400 | 0.0 |
| 1.05 R_th | 105.00 | 1.050 | 1.144 | 0.9 | 0.0 |
| 120 kOhm | 120.12 | 1.201 | 1.000 | 0.0 | 0.0 |

### fast_hot, R_th = 53.12 kOhm

| Case | Pin (kOhm) | Pin / R_th | Final I10 / regulated | Settling (us) | Above 2.5x (us) |
|---|---|---|---|---|---|
| 1 Ohm | 0.001 | 0.000 | 2.257 | 7.5 | 5.3 |
| 10 kOhm | 10.00 | 0.188 | 2.257 | 7.3 | 5.7 |
| 20 kOhm | 20.00 | 0.377 | 2.257 | 10.6 | 6.9 |
| 0.5 R_th | 26.56 | 0.500 | 2.257 | 13.6 | 9.7 |
| 30 kOhm | 30.00 | 0.565 | 2.257 | 16.3 | 12.4 |
| 40 kOhm | 40.00 | 0.753 | 2.256 | 32.5 | 29.4 |
| 0.8 R_th | 42.49 | 0.800 | 2.255 | 41.7 | 38.1 |
| 0.9 R_th | 47.80 | 0.900 | 2.253 | 84.4 | 72.8 |
| 50 kOhm | 50.00 | 0.941 | 2.251 | 132.2 | 0.0 |
| 0.95 R_th | 50.46 | 0.950 | 2.250 | 149.1 | 0.0 |
| 1.05 R_th | 55.77 | 1.050 | 2.148 | 1.8 | 0.0 |
| 60 kOhm | 60.00 | 1.130 | 1.997 | 1.5 | 0.0 |
| 70 kOhm | 70.00 | 1.318 | 1.712 | 0.7 | 0.0 |
| 80 kOhm | 80.00 | 1.506 | 1.498 | 1.2 | 0.0 |
| 100 kOhm | 100.00 | 1.883 | 1.199 | 1.5 | 0.0 |
| 120 kOhm | 119.88 | 2.257 | 1.000 | 0.0 | 0.0 |

## Outside the partial-short rows

Cases with a settling time above 50 us or more than 10 us above 2.5 times the
regulated I10, the bounds of the rows shorted_partial_settle and shorted_above:

- 0.5 R_th at typical: 11.3 us above 2.5x
- 40 kOhm at typical: 12.7 us above 2.5x
- 60 kOhm at typical: settling 58.3 us
- 0.8 R_th at typical: settling 61.2 us
- 0.9 R_th at typical: settling 125.7 us
- 70 kOhm at typical: settling 159.7 us
- 0.95 R_th at typical: settling 224.4 us
- 80 kOhm at slow_cold: settling 72.6 us
- 0.8 R_th at slow_cold: settling 72.6 us
- 0.9 R_th at slow_cold: settling 154.3 us
- 0.95 R_th at slow_cold: settling 289.9 us
- 100 kOhm at slow_cold: settling 400.0 us
- 30 kOhm at fast_hot: 12.4 us above 2.5x
- 40 kOhm at fast_hot: 29.4 us above 2.5x
- 0.8 R_th at fast_hot: 38.1 us above 2.5x
- 0.9 R_th at fast_hot: settling 84.4 us
- 0.9 R_th at fast_hot: 72.8 us above 2.5x
- 50 kOhm at fast_hot: settling 132.2 us
- 0.95 R_th at fast_hot: settling 149.1 us
