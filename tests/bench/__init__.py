"""The independent bench: every Liberty entry re-measured by code written apart from lodechain.char.

What it shares with the characterizer is only its inputs: the same klayout-pex netlists (lodechain.extract),
the kit's models, and the Liberty it checks (read with lodechain.views.libparse). Its stimulus, measurement
(waveforms read back and measured in Python, not ngspice `meas`), states (enumerated from the Liberty's own
`function` and `when`) and netlist (the plain extraction, ngspice's default solver) are its own.
tests/test_bench_comb.py (and test_bench_shifters.py) fail if anything under tests/bench imports lodechain.char.
"""
