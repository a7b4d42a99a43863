# Yield

Written by `model/yield_estimate.py` (`make yield`), which ran

- `signoff sim signoff/amris.toml model --corner typical,slow_cold,fast_hot --samples 0 --out build/runs/yield_nominal -j 3`
- `signoff sim signoff/amris.toml model --corner typical,slow_cold,fast_hot --samples 30 --out build/runs/yield_samples -j 3`

and drew 5000 samples at each corner with numpy's default generator, seed 1.

The 30 fixed-seed mismatch runs of the model bench give the sigma of the OTA offset, of
both mirror ratios and of the limiter's threshold, and their covariance, on the extracted core with the
schematic bias and limiter. Each draw adds one set of deviations to the block figures of the corner's run
without mismatch, and the model turns it into I10 and I1. A draw passes when both lie inside the windows
of rows i10 and i1 (9.78 uA to 10.13 uA and 0.97 uA to 1.02 uA) and its limiter threshold lies above its I10.
The threshold is the I10 at which the limiter's node lim leaves its held level, halfway to vdda, with the gate bank forced
(the limit deck of the model bench). A part whose threshold lies at or below its regulated I10 would have
the limiter acting while it regulates, and it counts as a failed part.
The yield is the one-sided 95% lower bound (Clopper-Pearson) from the share of passing
draws.

The board resistor is not drawn. Each corner uses its own value of rext: 120 kOhm at typical (the nominal value, 120 kOhm at its temperature), 120.12 kOhm at slow_cold (+0.1% from 120 kOhm, 120.2 kOhm at its temperature), 119.88 kOhm at fast_hot (-0.1% from 120 kOhm, 119.8 kOhm at its temperature).
The testbench resistor has a tc1 of -10 ppm/K about 27 C, and the table gives the value that the load
deck reads at the corner's temperature.

| Corner | Board resistor (kOhm) | Offset sigma (uV) | I10 ratio sigma (%) | I1 ratio sigma (%) | I10 range of draws (uA) | I1 range of draws (uA) | Threshold, no mismatch (uA) | Threshold sigma (%) | Outside I10 | Outside I1 | Limiter acting | Yield |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 120 | 2669.8 | 0.118 | 0.215 | 9.917 to 10.080 | 0.9904 to 1.0103 | 13.397 | 0.23 | 0 | 0 | 0 | 5000 of 5000, at least 99.94% |
| slow_cold | 120.2 | 2711.3 | 0.131 | 0.240 | 9.883 to 10.067 | 0.9864 to 1.0109 | 12.238 | 0.34 | 0 | 0 | 0 | 5000 of 5000, at least 99.94% |
| fast_hot | 119.8 | 2600.5 | 0.102 | 0.184 | 9.950 to 10.124 | 0.9924 to 1.0131 | 14.614 | 0.19 | 0 | 0 | 0 | 5000 of 5000, at least 99.94% |

The limiter would act while the part regulates in 0 at typical, 0 at slow_cold, 0 at fast_hot, of 5000 draws at each corner.

The draws closest to a window edge are 10.124 uA for I10, 0.006 uA below the high edge of its window (10.13 uA), at fast_hot, and 1.0131 uA for I1, 0.0069 uA below the high edge of its window (1.02 uA), at fast_hot.

## The model under mismatch

In each mismatch run the model bench compares the model, fed with that run's own block figures, with the
transistors of the same run. The largest error over the runs of each corner must stay within
50 ppm, or `make yield` fails after writing this record.

| Corner | Runs | Largest I10 error (ppm) | Largest I1 error (ppm) | Within limit | I10 sigma, transistors (%) | I1 sigma, transistors (%) |
|---|---|---|---|---|---|---|
| typical | 30 | 5.0 | 5.0 | yes | 0.232 | 0.301 |
| slow_cold | 30 | 6.6 | 7.0 | yes | 0.241 | 0.321 |
| fast_hot | 30 | 4.0 | 4.0 | yes | 0.221 | 0.278 |
