# Mismatch

Written by `make mismatch`, which ran `signoff sim benches/crossings.toml dc --corner typical,slow_cold,fast_hot --out build/runs/mismatch -j 3 --samples 30`.
signoff printed: Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/runs/mismatch/spec

Each corner ran the dc bench with 30 fixed-seed mismatch samples. Sigma is the sample standard
deviation over the mean. The signoff line names the cells that ran on their schematics, and the core
ran extracted where it is not named. Rows i10_sigma and i1_sigma hold the slow_cold figures to 0.5% and
0.7% in CI.

| Corner | Samples | I10 mean (uA) | I10 sigma/mean (%) | I1 mean (uA) | I1 sigma/mean (%) |
|---|---|---|---|---|---|
| typical | 30 | 9.9979 | 0.232 | 1.0002 | 0.301 |
| slow_cold | 30 | 9.9795 | 0.241 | 0.9984 | 0.322 |
| fast_hot | 30 | 10.0196 | 0.221 | 1.0023 | 0.278 |
