# Resistor pin shorted and open

Written by `make pins`, which ran the dc bench with the board resistor replaced by the value shown:

- shorted to vssa: `signoff sim benches/crossings.toml dc --corner typical,slow_cold,fast_hot --out build/runs/pins_1 -j 7 --samples 0 --at rext=1`
  (signoff printed: Not a sign-off. Schematic of amris_bias; runs in build/runs/pins_1/spec)
- open: `signoff sim benches/crossings.toml dc --corner typical,slow_cold,fast_hot --out build/runs/pins_1e12 -j 7 --samples 0 --at rext=1e12`
  (signoff printed: Not a sign-off. Schematic of amris_bias; runs in build/runs/pins_1e12/spec)

The signoff lines name the cells that ran on their schematics, and the core ran extracted where it is
not named. The supply current includes both outputs.

| Case | Corner | I10 (uA) | I1 (uA) | Supply current (uA) |
|---|---|---|---|---|
| shorted to vssa (1 Ohm) | typical | 68.3 | 6.832 | 156.1 |
| shorted to vssa (1 Ohm) | slow_cold | 50.72 | 5.077 | 116.4 |
| shorted to vssa (1 Ohm) | fast_hot | 87.99 | 8.8 | 202.7 |
| open (1e12 Ohm) | typical | 1.351e-05 | -7.363e-07 | 10.69 |
| open (1e12 Ohm) | slow_cold | 4.302e-06 | 8.201e-07 | 8.212 |
| open (1e12 Ohm) | fast_hot | 0.0006076 | 5.787e-05 | 15.25 |

The gate bank has no clamp yet, so with the pin shorted the OTA pulls the gate bank down and the outputs
rise far above their values. With the pin open the outputs turn off.
