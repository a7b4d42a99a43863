# Resistor pin shorted and open, no reference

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
