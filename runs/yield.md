# Yield

Written by `make yield`, which ran

- `signoff sim signoff/amris.toml model --corner typical,slow_cold,fast_hot --samples 0 --out build/runs/yield_nominal -j 7`
- `signoff sim signoff/amris.toml model --corner typical,slow_cold,fast_hot --samples 30 --out build/runs/yield_samples -j 7`

and drew 5000 samples at each corner with numpy's default generator, seed 1.

The 30 fixed-seed mismatch runs of the model bench give the sigma of the OTA offset and of
both mirror ratios, and their covariance, on the extracted core with the schematic bias. Each draw adds
one set of deviations to the block figures of the corner's run without mismatch, and the model turns it
into I10 and I1. A draw passes when both lie inside the windows of rows i10 and i1
(9.78 uA to 10.13 uA and 0.97 uA to 1.02 uA).
The board resistor is at the corner's own extreme of its tolerance, so it is not drawn.

| Corner | Offset sigma (uV) | I10 ratio sigma (%) | I1 ratio sigma (%) | I10 range of draws (uA) | I1 range of draws (uA) | Outside I10 | Outside I1 | Yield |
|---|---|---|---|---|---|---|---|---|
| typical | 2656.9 | 0.093 | 0.210 | 9.912 to 10.090 | 0.9877 to 1.0137 | 0 | 0 | 5000 of 5000 (100.00%) |
| slow_cold | 2734.7 | 0.105 | 0.233 | 9.889 to 10.083 | 0.9844 to 1.0118 | 0 | 0 | 5000 of 5000 (100.00%) |
| fast_hot | 2533.3 | 0.078 | 0.182 | 9.930 to 10.102 | 0.9910 to 1.0147 | 0 | 0 | 5000 of 5000 (100.00%) |

## The model under mismatch

In each mismatch run the model bench compares the model, fed with that run's own block figures, with the
transistors of the same run. The largest errors over the runs of each corner are:

| Corner | Runs | Largest I10 error (%) | Largest I1 error (%) | I10 sigma, transistors (%) | I1 sigma, transistors (%) |
|---|---|---|---|---|---|
| typical | 30 | 0.0003 | 0.0006 | 0.259 | 0.335 |
| slow_cold | 30 | 0.0004 | 0.0009 | 0.272 | 0.358 |
| fast_hot | 30 | 0.0028 | 0.0029 | 0.241 | 0.307 |
