Drawn core's dc bench without the limiter
=========================================

The clean-clone CI run at 05b2f52 ended in SIGNOFF FAIL for ``signoff/amris_core.toml``: every run of row core_i10 stopped with "unknown subckt: xdut.xlim ... amris_limit". The macro now places the limiter beside the bias block, and ``signoff/amris.toml`` brings its netlist in as a library cell, but the drawn core's configuration lists the core alone, so its dc bench found no amris_limit. The benches were run with ``signoff/amris.toml`` while the limiter was designed, and the core's configuration was only extracted and matched in LVS, not simulated.

The dc bench now includes the limiter's schematic beside the bias block's, as it already did for amris_bias. ``signoff sim signoff/amris_core.toml dc --corner typical`` then gives 10.001 uA on the extracted core, and ``signoff sim signoff/amris.toml dc --corner typical`` gives the same figure as before.
