```
make all
make test
```

`make all` sets up what it needs and builds every cell and view from source: GDS under `build/`, then LEF,
Liberty, Verilog and datasheets (the level shifters' two-supply Liberty too). `make test` runs every check that
CI runs. The two venvs are made from pinned full freezes: `.venv` on Python 3.11 (`requirements.txt`) and
`.venv312` with klayout-pex on Python 3.12 or 3.13 (`requirements-kpex.txt`); `tools/find-python` finds each
interpreter on `PATH` or under `$PYENV_ROOT` (or give `PYTHON311=` / `PYTHON312=` to make). Both commands need
the tools this kind of machine has: the IHP SG13G2 kit in `$PDK_ROOT` (default `/opt/pdk`), KLayout, Magic,
ngspice, OpenROAD and OpenSTA, Yosys, Icarus Verilog, OpenROAD-flow-scripts in `$FLOW_HOME`, and a Python with
klayout and PyYAML for the kit's runners (`$PYTHON_EXE`, else `python3`). `.ci/run` (CI) prints
`KNOWN_GAPS.md`, installs the Debian packages it uses that are missing (as root), checks the rest, then runs
`make test`; it works with an empty `HOME`. The upset sweep reads the paper from `../shared/refs` beside the
repository (or `$LODE_REFS`).

# Lode-Chain

A standard-cell library for IHP SG13G2 drawn by our own generator (Python on gdstk), for a detector
read-out group that needs multi-node-upset-tolerant latches (LCDNUT, LCTNUT), 1.2 V core cells and
3.3 V level shifters.

## The flow, folder by folder

| stage | where |
|---|---|
| rules: the kit's rule table and layers, one grid helper | `lodechain/rules.py` |
| geometry: the only module that calls gdstk | `lodechain/geometry.py` |
| template: the 6.30 um row, every level derived from rules | `lodechain/template.py`, `docs/template.md` |
| primitives: MOS fingers, contacts, gate bars, vias, tap strips | `lodechain/primitives.py` |
| cells: frame (rails + rings), stages, logic, ties, tap/fill, complex cells, shifters | `lodechain/cells/` |
| schematics (hand-written CDL, one per cell) | `cdl/` |
| views: LEF, Liberty, Verilog, datasheets, pictures | `lodechain/views/`, committed outputs in `views/`, `docs/datasheets/` |
| extraction (kit LVS gate, then klayout-pex RC) | `lodechain/extract.py` |
| characterization (ngspice) | `lodechain/char/` |
| checks: kit DRC/LVS runners, arrays, XOR against the kit, damaged copies | `lodechain/checks/`, `tests/` |
| independent bench: every Liberty entry re-measured by code apart from `lodechain/char` | `tests/bench/`, `docs/independent_bench.md` |
| blocks: the OpenROAD block of our cells | `blocks/` |
| upset sweep | `lodechain/seu/` |

`python -m lodechain.build OUT [CELL ...]` writes GDS; an unknown cell, a dimension below a rule or a
missing kit/tool stops it with an error that names the problem (exit code 2).

## Checks

Every check has a damaged copy that the tests show it catches, and at its limit a pair (issue 12,
`tests/test_limits_*.py`): one manufacturing-grid step (5 nm) or just past the limit fails, exactly at (or just
inside) it passes, on each side that has a limit: kit DRC (M1.b, M1.a, Cnt.f, Gat.a1, Cnt.c, Cnt.a), the
generator's own rule checks, the LEF pin and SIZE check, the 10 % re-simulation and 0.1 % + 1e-6 Liberty
comparisons, the block's setup / hold slack gate, and the XOR against the kit cells (a kit cell with one shape
moved one grid step, anywhere in a cell of ours and in any orientation, is a near-copy, `lodechain/checks/xor.py`
CONTAIN and NEAR). Kit DRC is `run_drc.py --no_density`
with the extra rules, counted from the `.lyrdb`; kit LVS is `run_lvs.py`, whose outcome is read from its
log (its exit code is 0 on a mismatch). Cells without devices (tap, fill) are not compared by the kit's
LVS deck or by netgen (both skip an empty circuit; the kit's own `sg13g2_fill_1` gives FAIL in
`run_lvs.py`), so their supplies are checked with a Magic extraction instead.

`make test` runs the CI set (listed in the Makefile as `CI_TESTS`: foundation DRC/LVS/XOR, latches, characterization
arcs and logic after extraction, views and the committed Liberty / Verilog against a full re-characterization of every
cell, level shifters, LEF, the routed block, the reduced upset sweep, the limit pairs). `make test-regen` runs only the
re-characterization comparison; `make test-all` runs every test file.