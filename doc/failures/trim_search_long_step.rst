Trim search at 100 ns stopped at a code edge
============================================

The trim search always powers up at 27 C and 3.3 V, so its transient was given a longest step of 100 ns, twice that of the held runs and the settle run after it, to shorten the trim and settle benches. At typical and fast_hot every figure of the trim bench stayed the same, and at slow_cold only the check of code 13 moved (9.98806 uA to 9.98805 uA, so trim_step read 0.2282512% instead of 0.2281513%). The search alone took 48 s instead of 67 s at slow_cold, and mismatch sample 12 at slow_cold, which stops on the time step at 50 ns, came through at 100 ns.

In the fault phase of a whole ``signoff run signoff/amris_trim.toml -j 3``, the three faults that plant ``string_fixed_long.patch`` stopped at fast_hot with "Timestep too small" at 55.01 us, at the first code edge after the pause before the checks ("trouble with node vdda"). The bench ran each deck again at 40 ns and 20 ns, and those runs took 215 s to 245 s where the other trim runs of the phase took 54 s to 178 s. The old bench at 50 ns came through the same decks in CI.

The search is back at 50 ns. Sample 12 again stops at 50 ns and comes through on the retry, as the failure note "Trim variant power-up stopped on the time step" describes.
