Mismatch sample of the trim bench failed without its retry
==========================================================

A mismatch sample of the trim bench holds the chosen code at the corner's own temperature only, since row trim_sigma reads nothing else. With fault ``code_low_bits_grounded`` planted, ``signoff sim signoff/amris_trim.toml trim --corner slow_cold --samples 30`` failed at sample 2: the held run at -40 C stopped on the time step at 10.46 us, and the bench reported "ngspice stopped with exit code 1" instead of running the deck again at 20 ns. The other 29 samples and the nominal run gave their figures.

When the last analysis of a deck stops on the time step, ngspice in batch mode exits with 1. A nominal deck always ends with a held run at another temperature, so before this change a stop in an earlier run still left an exit code of 0, and the retry was reached. The bench now reads the log for a stopped time step before it looks at the exit code, and ``tests/test_trim.py`` runs the retry on a stand-in deck that exits with 1.
