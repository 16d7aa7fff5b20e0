# The independent bench (issue 12)

`tests/bench/` re-measures the committed Liberty as a library user would, with code written apart from the
characterizer: nothing there imports `lodechain.char` or `lodechain.views.ls_char` (checked by
`tests/test_bench_comb.py` and `tests/test_bench_shifters.py`, whose detector is itself shown to see such an
import). What it shares with the characterizer is only its inputs: the same klayout-pex netlists
(`lodechain.extract`, the plain `_rc.spice`, not the merged copy with KLU), the kit's models, and the Liberty
it checks (read with `lodechain.views.libparse`).

| module | cells | test (CI, typ and slow) |
|---|---|---|
| `comb.py` | every combinational cell, ties, tap and fill (and `lode_iso`'s tables) | `tests/test_bench_comb.py` |
| `shifters.py` | `lode_lsup_1/2`, `lode_lsdn_1/2`, `lode_iso` (two supplies, level-shifter attributes) | `tests/test_bench_shifters.py` |
| `celem.py` | `lode_cel2/3`, `lode_celcg2/3` | `tests/test_bench_celem.py` |
| `sim.py`, `wave.py`, `libview.py` | ngspice runner (own folder, one thread, ASCII rawfile), crossings and integrals in Python, Liberty `function` / `when` evaluation | |

## How it measures (comb.py; the others follow it, see their docstrings)
- States from the Liberty itself: for every output `function` and input, every assignment of the other inputs
  that makes the input sensitizing, with the sense it gives. Every state and input edge gets an instance of
  its own (own supply, input sources, load) that starts from its DC operating point; all instances of one grid
  point share one transient (a slow ramp or a large load does not stretch the others' time); largest step 2 ps.
- Grid points are the cell's own table indices: (fastest slew, smallest load), (slowest slew, smallest load),
  (second slew, second load; also the capacitance point), (middle slew, largest load).
- Waveforms are read back and measured in Python: delay (delay thresholds), transition (slew thresholds and
  `slew_derate_from_library` of the header), internal energy (supply charge from the input edge until the ramp
  has ended and the output is within 1 % of its rail, plus 0.3 ns, less the DC start's static current, less
  C_load x VDD x the output step for a rising output), input charge / VDD for the capacitance in every state
  of the other inputs, DC operating points for leakage per state and the `function`.
- A timing or internal_power group covers the sensitizing states its `when` allows; every state must be
  covered by a group of its sense, and each table must equal the WORST measured state it covers. So a table
  measured in the best of several states, a swapped `timing_sense`, or a missing state fails.

## Tolerances (comb.Tols) and what they catch
Delay and transition 5 % (floor 1 ps), energy 10 % (floor 0.2 fJ), capacitance 5 % (floor 0.01 fF), leakage 5 %
(floor 0.5 pW). After the fixes below, every entry of the 32 cells of comb.py agrees at typ and slow. Each gate
has its damaged copies in `tests/test_bench_comb.py`, all on the Liberty groups with the bench's measurements
(no new simulation):
- a value moved to measured x (1 + tol + 1 %) fails and x (1 + tol - 1 %) passes, both signs: the four timing
  tables of lode_inv_1 at (2.5074 ns, 1 fF); leakage, rise_capacitance and rise_power of lode_nand2_1;
- a factor of 2 on every entry kind (four timing tables, both power tables, three capacitances, leakage);
- cell_rise <-> cell_fall, rise <-> fall transition and rise <-> fall power swapped in every group of every
  cell: each group is caught in at least one of its three pairs;
- timing_sense swapped in every group of every cell: caught everywhere;
- the best state written for both states of lode_mux2_1 A1->X, and one group for both states without `when`
  (the Liberty before this issue): caught; a missing state (aoi21 B->Y removed) and a wrong `function`: caught.

## What it found and what changed (numbers from the bench's messages)
Against the Liberty at the start of issue 12 (390247d) the bench reports 147 differences in the core library
(typ and slow), none against the regenerated one. The causes, each fixed in `lodechain/char/` (docs/characterization.md):

| cell, entry, point (slew ns, load pF), corner | before | bench | after | cause |
|---|---|---|---|---|
| lode_mux2_1 A1->X cell_fall (0.0186, 0.001) typ | 0.0934 ns | 0.1252 | 0.1252 (`A0&S`), 0.0934 (`!A0&S`) | one arc per pin: the first sensitizing state (A0 = 0), the best |
| same, slow | 0.1460 | 0.1962 | 0.1962 / 0.1461 | same |
| lode_aoi21_1 B->Y cell_rise (2.5074, 0.001) typ | 0.0653 | 0.1668 | 0.1669 (`A1&!A2`) | same, 3 states |
| lode_oai21_1 B->Y rise_transition (0.0186, 0.001) typ | 0.0450 | 0.0526 | 0.0526 (`!A1&A2`) | same |
| lode_nor3_1 C->Y cell_rise (0.0186, 0.001) typ / slow | 0.0675 / 0.0996 | 0.0784 / 0.1186 | 0.0784 / 0.1187 | the falling edge followed the rising one after 0.34 ns, stack nodes not settled: now every edge from DC |
| lode_xor2_1 A->X (B) cell_rise (0.0186, 0.001) slow | 0.0817 | 0.0951 | 0.0951 | same |
| lode_buf_1 A->X fall_power (0.3294, 0.3) slow | 0.01256 pJ | 0.00877 | 0.00877 | the fall window carried the rest of the rise (output at ~99 % at the window's end): 30-45 % high on buffers, AND, OR, xor at 0.3 pF |
| lode_nand3_1 A->Y rise_power (0.3294, 0.3) slow | 0.01107 | 0.00856 | 0.00855 | same, the other way round |
| lode_aoi21_1 B->Y rise_power (0.0186, 0.001) typ | 0.01174 | 0.01567 | 0.01567 (`A1&!A2`) | best state |
| small fall energies (nor2/nor3/aoi21/oai21 at 1 fF) | | | | window of fixed length against a supply current decaying ~1/t: the window now ends 0.3 ns after the output settles within 1 % |
| lode_mux2_1 S->X (A0&!A1) rise_transition (2.5074, 0.001) typ | 0.0349 | 0.0328 | 0.0328 | step window / 400 = 12 ps on a 33 ps edge: largest step now 1.5 ps + 40 ps/pF |
| lode_tiehi cell_leakage_power slow | 11.54 pW | 10.38 | 10.38 | a 1 Tohm resistor on outputs in the DC states (+V^2/R on every high output) |

C-elements (`tests/bench/celem.py`; the bench found 11 / 29 / 23 / 48 differences at typ and 9 / 34 / 22 / 50
at slow in lode_cel2 / cel3 / celcg2 / celcg3; causes in docs/characterization.md, "C-elements"), slowest slew
and 1 fF unless noted:

| arc and table | corner | before | after (= bench within 4 digits) | cause |
|---|---|---|---|---|
| lode_cel2 A->Y cell_fall | typ | 0.0648 ns | 0.1052 | one set-up history (the held Y pushed past its rail by the set-up moves, charge shared with the stack): now the worst of every race-free set-up order, fast / slow / precharged |
| lode_cel2 A->Y cell_fall | slow | 0.3016 | 0.3421 | same |
| lode_cel2 A->Y cell_rise | typ | -0.0070 | 0.0601 | same, and window / 250 steps (20.7 ps) |
| lode_cel3 A->Y cell_rise | typ | 0.0689 | 0.1555 | same |
| lode_cel3 B->Y fall_transition | slow | 0.3139 | 0.3693 | same |
| lode_celcg2 CLK->Y cell_fall (fastest slew) | typ | 0.0628 | 0.0800 | same |
| lode_celcg3 CLK->Y cell_rise | slow | 0.2886 | 0.3846 | same |
| lode_celcg2 CLK rise / fall_capacitance | typ | 5.828 / 5.828 fF | 6.145 / 6.542 | falling CLK only, rise = fall: now both edges in every state |
| lode_cel2 leakage !A&B | typ | 25.0 pW (Y floating at the leakage balance) | 52.2 (Y held 0) / 13.3 (Y held 1) | one value per (inputs, Y) state, Y in `when` |

The level shifters' findings and fixes are in docs/level_shifters.md ("Characterization fixes"): lode_lsup_1
slow cell_fall (0.0186 ns, 1 fF) 1.161 -> 1.542 ns, VDDH fall_power 0.112 -> 0.305 pJ, typ VDDH leakage in state A
12.70 -> 1.81 pW, among others.

## Time
- `tests/test_bench_comb.py` (32 cells, typ and slow): 401 CPU-s user, 140 s wall on 4 cores
  (`LODE_TEST_BUILD=build/test /usr/bin/time taskset -c 0-3 .venv/bin/python -m pytest -q tests/test_bench_comb.py`,
  extraction cached); lode_mux2_1 ~21 s per corner, an inverter 1-3 s.
- `tests/test_bench_shifters.py`: 65 CPU-s (`taskset -c 2,3`); `tests/test_bench_celem.py`: 234 CPU-s, 165 s wall on
  2 cores.
- In CI (2 cores, with the background re-characterization): the comb bench's fixture 418 s, the C-element bench's
  258 s (--durations); the whole CI in docs/characterization.md, "Time".
