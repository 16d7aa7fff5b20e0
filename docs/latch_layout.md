# Latch, C-element and flip-flop layouts (issue 5)

Cells: `lode_cel2`, `lode_cel3`, `lode_celcg2`, `lode_celcg3` (registered in `lodechain/cells/complex/__init__.py`),
`lode_dlatch_ref`, `lode_lcdnut`, `lode_lctnut`, `lode_dff_lctnut` (`lodechain/cells/latches.py`). Each layout
is generated from its hand-written schematic `cdl/<cell>.cdl` (the circuit helper's; see `docs/latches.md`)
by a small netlist-driven builder, and checked against that same CDL by the kit LVS.

## The builder (`lodechain/cells/complex/`)

Explicit stages, each returning data:

1. `netlist.read_circuit`: the CDL's `.SUBCKT`, `M` devices (`ng`/`m` become parallel fingers) and `X`
   instances (flattened). A body not on its rail or a gate tied to a rail is refused (`NetlistError`).
2. `place.anneal`: NMOS and PMOS devices become diffusion-sharing chains (greedy Euler trails over the S/D
   nets); a pure series node between two equal-width devices gets no contact. Every element (S/D contact
   column, gate) sits on its own 0.48 um column, so every terminal is on a Metal2 track. A seeded annealer
   orders and flips the chains in both rows of the one 6.30 um row (cost: width, net spans, peak density,
   columns where the two rows hold different nets, room for tap contacts). `groups` keeps sub-blocks in
   their own x range (the flip-flop: master | clock inverter and buffer | slave).
3. `route.route`: a grid router over Metal2 (vertical, one column per 0.48 track) and Metal3 (horizontal,
   0.42 tracks); Via1 lands on the terminal's Metal1 bar on the tracks the bar may reach (NMOS row tracks
   1-5, PMOS row 7-13). Spacing is in the grid: a Metal2 node keeps other nets off the nodes above and below
   it, a Metal3 node off the nodes left and right (two via pads one pitch apart break M2.b/M3.b); a Via1
   never stacks on a lone Via2 (every Metal2 piece spans two nodes, M2 area); the row-edge tracks 0 and 14
   are not used (a mirrored neighbour row would come within M2.b). Nets are routed as trees and overlaps
   negotiated away (PathFinder). Unresolved overlap raises `RouteError` with the contested nodes; the
   planner then inserts a free column at the most contested column (a "gap": the Activ runs on under it)
   and routes again, up to 6 times, then tries the next placement seed. `route.check` re-checks a routing
   independently (used by the tests on every cell). Metal4 and up are never used.
4. `build.plan/draw`: gate contacts on track 4 (NMOS) and 8 (PMOS) (so W <= 1.19 um NMOS, 2.03 um PMOS per
   finger, checked), NMOS and PMOS gates of one net in one column joined by one Metal1 bar, power S/D on
   Metal1 to the rails. Tap contacts on the middle ptap/ntap strips where the cell is wider than the
   rail-strip contacts cover (LU.d: tie Activ at most 6 um from a contact; measured: the rail contacts cover
   about 3.2 um of a middle strip from each edge). Signal pins are Metal1 bars on a Metal2 track with a Via1
   landing whose Metal2 can reach a cell edge past no other Metal2 (`pin_access`); a pin without one gets a
   pin column in an empty row slot. The paper's node names (I1..I10, the flip-flop's MI*/SI*/MQ, the
   reference latch's QB) are `Metal1.text` labels on the net's Metal1; the kit LVS matches with them and
   kpex keeps them as subcircuit ports.

Every dimension comes from `lodechain.rules`/`lodechain.template`; the named design choices are
`N_GATE_TRACK`, `P_GATE_TRACK`, `MID_TRACK`, `ATTEMPTS`, `MAX_RELIEF` (build.py) and `FIRST_COL` (place.py).
The result is deterministic (seeded; per-cell first seed in `latches.SEED`, only the time to a layout
depends on it).

## Results

Measured on this machine (8 cores; the builder is single-threaded). Areas are width x 6.30 um.

| cell | width (um) | area (um^2) | devices | generation (s) |
|---|---|---|---|---|
| lode_cel2 | 2.88 | 18.14 | 4 | 0.2 |
| lode_cel3 | 3.36 | 21.17 | 6 | 0.1 |
| lode_celcg2 | 4.32 | 27.22 | 8 | 0.2 |
| lode_celcg3 | 4.80 | 30.24 | 10 | 0.2 |
| lode_dlatch_ref | 6.72 | 42.34 | 10 | 0.4 |
| lode_lcdnut | 21.12 | 133.06 | 44 | 2.4 |
| lode_lctnut | 25.44 | 160.27 | 50 | 3.5 |
| lode_dff_lctnut | 53.28 | 335.66 | 106 fingers (102 devices) | 58 |

Checks (commands):
- DRC and LVS of every cell, kit decks: `tests/test_foundation_drc.py`, `tests/test_foundation_lvs.py`
  (every registered cell), and here `tests/test_latch_layout_lvs.py` (good CDL matches, D/CLK-swapped CDL
  fails for LCTNUT and the reference latch).
- Builder checks without kit runners: `tests/test_latch_layout_build.py`.
- Functional after extraction (kit LVS + kpex 2.5D RC), typ and slow: `tests/test_latch_layout_func.py`.
- Table 5: `python -m lodechain.char.table5 --out reports/table5.md` -> `reports/table5.md`.
