Limiter threshold spread set by the bias block
==============================================

The limiter's threshold follows the bias current, and 30 samples of the shorted pin gave a sigma of 6.0% at slow_cold and 3.6% at fast_hot, where the corner spread of the bias current (1.86:1) leaves room for at most 3.1%. The weak-inversion mirrors of the limiter were taken to be the cause. With every limiter device simulated without mismatch (``mm_ok=0``), 28 samples at slow_cold still gave 4.2%, and with the vbn branch of the bias block (xmp6, xmpc6, xmnd6) also without mismatch, 19 samples gave 3.5%. The bias core's own current mismatch therefore exceeds the budget before the limiter adds anything, and no resizing inside the limiter can meet it. The threshold must come from a reference with less spread (vref over an on-chip rppd resistor), which needs vref at the limiter. Until then the sampled sigma rows of the limiter stay unmet. The figures come from design decks of the macro at slow_cold with the kit's mismatch libraries, built from the shorted bench's netlist with a 1 Ohm short across the pin.

Attempts on the sigma rows so far: one. The halving mirror was moved into strong inversion (failure note "Limiter mirror in strong inversion"), and it rang before its spread could be measured. The two sampled runs above analyse the cause and are not attempts at the rows, and the 3% narrower sink only centres the threshold. With fewer than three recorded attempts the four rows stand in ``signoff/pending`` as open, with their best figures (5.96% and 3.63% for I10, 5.98% and 3.66% for I1), and not as out of reach.

The threshold now comes from vref over an rppd string (the design note's "Threshold" subsection and the failure notes "Limiter comparing the replica's voltage on rppd" and "Limiter sink slow at power-up"), and the four sigma rows are met at 0.53%, 0.30%, 0.58% and 0.32% (``signoff run signoff/amris.toml`` in CI).
