# Parasitic extraction

Tool: **klayout-pex (kpex) 0.6.12, 2.5D engine, `--mode RC`**, `--pdk ihp-sg13g2`, in the Python 3.12 venv
`.venv312` (`make venv`). Code: `lodechain/extract.py` (`extract(gds, cell, out_dir) -> Path`).

Why kpex 2.5D RC:
- It gives **R and C**: Metal1/GatPoly/contact resistances as `Rext_*` between sub-nodes (`A.P0.GatPoly`,
  `VSS.$1.Metal1`, ...) and coupling/ground capacitances as `Cext_*`. The kit's Magic (8.3.629) setup gives
  C only in our flow, and kpex's own Magic engine refuses that Magic version because it double-counts
  sidewall capacitance (kit-notes section 5).
- `extract()` first runs the kit LVS (kit deck, `lodechain.checks.kit.run_lvs`) of the layout against our hand CDL
  (`cdl/<cell>.cdl`) and
  raises `ExtractError` on a mismatch, so no netlist comes from a cell that does not
  match its schematic. kpex then extracts from the kit's `.lvsdb` (`--lvsdb`): kpex's own bundled LVS deck
  reports a mismatch on our 2-finger devices (lode_buf_2: CDL `ng=2` vs two extracted devices) where the kit
  deck matches; for lode_inv_1 both routes give byte-identical netlists.
- It is deterministic: two runs give byte-identical netlists once the date comment line is dropped (which
  `extract()` does), so committed Liberty can be compared to a regenerated one.
- Cost: about 5 s (kit LVS) + 7 s (kpex) per small cell on one core; results are cached by the SHA-256 of GDS + CDL.

Network reduction: `--reduce ticer --reduce-tau 0.1p` (kpex's TICER pass, Sheehan ICCAD 1999: nodes whose
RC time constant is at most 0.1 ps are eliminated by the star-mesh transform, DC exact, capacitance kept).
lode_buf_2: 69 R / 211 C / 59 nodes become 24 R / 117 C / 21 nodes; at table points (0,0), (3,3), (6,6), (0,6)
delays, transitions and input capacitance agree with the unreduced netlist to 0.01 ps / 0.001 fF, and the
simulation is about 1.5x faster.

Small coupling capacitors: after kpex, every coupling capacitor below 0.01 fF between two non-ground nodes is
replaced by two capacitors of the same value from each node to VSS (`ground_small_couplings`; each node keeps
its total capacitance). lode_lctnut: 2651 of 3361 capacitors (4.2 of 47.9 fF) are grounded, ngspice runs 2x
faster, CLK->Q delays and transitions move by at most 0.8 % (three table points). The raw kpex netlist is kept
beside it as `<cell>_rc_raw.spice`.

Known limitation (kpex warning, stated here as seen): the wells have no sheet resistance in kpex's
tech data, so device bulks on NWell/PWell are ideally connected to their nets (no well resistance).

Extraction output is a build product under `build/` and is never committed.
