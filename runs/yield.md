# Yield

Written by `make yield`, which ran

- `signoff sim signoff/amris.toml model --corner typical,slow_cold,fast_hot --samples 0 --out build/runs/yield_nominal -j 6`
- `signoff sim signoff/amris.toml model --corner typical,slow_cold,fast_hot --samples 30 --out build/runs/yield_samples -j 6`

and drew 5000 samples at each corner with numpy's default generator, seed 1.

The 30 fixed-seed mismatch runs of the model bench give the sigma of the OTA offset and of
both mirror ratios, and their covariance, on the extracted core with the schematic bias. Each draw adds
one set of deviations to the block figures of the corner's run without mismatch, and the model turns it
into I10 and I1. A draw passes when both lie inside the windows of rows i10 and i1
(9.78 uA to 10.13 uA and 0.97 uA to 1.02 uA).
The board resistor is at the corner's own extreme of its tolerance, so it is not drawn.
The yield is the one-sided 95% lower bound (Clopper-Pearson) from the share of passing
draws.

| Corner | Offset sigma (uV) | I10 ratio sigma (%) | I1 ratio sigma (%) | I10 range of draws (uA) | I1 range of draws (uA) | Outside I10 | Outside I1 | Yield |
|---|---|---|---|---|---|---|---|---|
| typical | 2656.9 | 0.093 | 0.210 | 9.912 to 10.090 | 0.9877 to 1.0137 | 0 | 0 | 5000 of 5000, at least 99.94% |
| slow_cold | 2734.7 | 0.105 | 0.233 | 9.889 to 10.083 | 0.9844 to 1.0118 | 0 | 0 | 5000 of 5000, at least 99.94% |
| fast_hot | 2533.3 | 0.078 | 0.182 | 9.930 to 10.102 | 0.9910 to 1.0147 | 0 | 0 | 5000 of 5000, at least 99.94% |

The draws closest to a window edge are 10.102 uA for I10, 0.028 uA below the high edge of its window (10.13 uA), at fast_hot, and 1.0147 uA for I1, 0.0053 uA below the high edge of its window (1.02 uA), at fast_hot.

## The model under mismatch

In each mismatch run the model bench compares the model, fed with that run's own block figures, with the
transistors of the same run. The largest error over the runs of each corner must stay within
50 ppm, or `make yield` fails after writing this record.

| Corner | Runs | Largest I10 error (ppm) | Largest I1 error (ppm) | Within limit | I10 sigma, transistors (%) | I1 sigma, transistors (%) |
|---|---|---|---|---|---|---|
| typical | 30 | 3.0 | 6.0 | yes | 0.259 | 0.335 |
| slow_cold | 30 | 4.0 | 8.8 | yes | 0.272 | 0.358 |
| fast_hot | 30 | 28.0 | 28.9 | yes | 0.241 | 0.307 |
