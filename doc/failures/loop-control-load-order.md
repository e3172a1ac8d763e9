# Loop runs that do not repeat

Two clean-clone sign-off runs of the same loop bench gave the same verdict on every row but different figures: tt held lock from cycle 82 in one and 78 in the other, and ff from cycle 137 in one and 355 in the other. The copy of the oscillator's control network (`control_load` in `benches/loop.py`) walked its nets from a Python set, whose order follows the string hash, which Python seeds anew in every process. The copied elements came out in another order in every run, so ngspice ordered its matrix differently, rounded differently, and the runs' start-up restarts and bang-bang decisions went their own ways.

Fix: the walk takes the nets in name order, so the copy is the same text in every process (test with three hash seeds in `tests/test_loop_bench.py`, which fails on the old walk). The circuit is unchanged; only the order of its lines is now fixed. The figures in README and the datasheet come from a run made before this fix.
