# Known gaps: the one list of figures not yet met (issue 11); a gap goes here, never into a skip or xfail.
CI prints this file at the start of every run; no release is cut while it holds a row.

| figure | goal | measured now | where measured | issue |
|---|---|---|---|---|
| Extracted netlist of a cell from the same GDS and kit .lvsdb, run twice | the same netlist (issue 11: "the same answer on any clean clone"; "their regenerated Liberty files are equal to each other and to the committed ones") | klayout-pex 0.6.12 gives different files: lode_lctnut, 4 runs in one folder (PYTHONHASHSEED=0, `setarch -R`): 3 different netlists, net names and order differ and 30 of 3361 capacitors by up to 0.03 %. Of 7 full CI runs (issue 11), 6 regenerated Liberty files byte-identical to the committed ones, 1 differed in 3 lode_lctnut typ energy numbers in the 6th digit (-0.00017996 vs -0.000179948 pJ), inside the comparison's 0.1 % | docs/characterization.md, "Determinism and CI comparison"; the race runs of issue 11 (`cmp build/test/char/lode_typ_1p20V_25C.lib views/lib/lode_typ_1p20V_25C.lib` in each clone) | 11 |
| LCTNUT stored 0, triple `<I1, I2, I4>`, paper pulse (3 ps, 45 fC): final voltage of I5 | I5 and I8 undetermined, 20-80 % of VDD = 0.24-0.96 V (issue 6: "the sweep shows I5 and I8 undetermined (as the paper states in Case T3)"; refs/000_5c9153c56959bcdb.txt:114) | I5 0.22 V (tt) / 0.21 V (ss), counted correct; I8 undetermined; with the slow130 pulse both undetermined | reports/seu_summary.md:17 (`make seu`); tests/test_seu_sweep.py:142 asserts this measured outcome | 6 |
| Bilinear interpolation of the NUT latches' CLK->Q fall_transition table between kit slew points 0 and 1 | within 10 % (issue 4, Checks: "One arc per cell is re-simulated on the extracted netlist and lands within 10 % of its table") | off by up to 12 % (16.6 / 18.6 / 30.7 ps at 0.0186 / 0.042 / 0.0966 ns, 1 fF); the CI check re-simulates between points 2 and 3 instead | tests/test_char_arcs.py:40-44 (off_grid_point); docs/characterization.md:130-131 | 4 |
| Setup / hold table size of the latches and the flip-flop | the kit's index values (issue 4: "Use the kit Liberty's own index values"): its 4 x 4 constraint axis 0.0186 / 0.51636 / 1.263 / 2.5074 ns | 2 x 2 (kit indices 0 and 2: 0.0186 and 1.263 ns) | lodechain/char/seq.py:41 (`CONSTRAINT_POINTS`); docs/characterization.md:129 | 4 |
| Latch Q-rise internal energy, `lode_lctnut` CLK->Q rise_power, typ, 2.5074 ns / 0.3 pF | internal power that does not hide switching energy (issue 13: "Internal power that does not hide switching energy") | -0.429 pJ, about -C_load x VDD^2 (0.432 pJ): Q's load is charged from D through TG5; D->Q -0.412 pJ | views/lib/lode_typ_1p20V_25C.lib:5068 (D->Q: :5038) | 13 |
| Area of the 17 combinational gates / their kit counterparts | mean at most 2.0, none above 2.5 (issue 15, "Done when") | mean 4.44; 2.62 (and3_1, or3_1) to 5.83 (nand2_2, nor2_2); none at or below 2.5 | reports/kit_comparison.md:35-68 (area column, `make kit-compare`) | 15 |
| Delay of the combinational gates at the kit-comparison points P1 / P2 | within +-15 % of the kit's cell or better (issue 15, "Done when") | and2_2 +21.8 % at P1 (168.6 vs 138.4 ps), +15.9 % at P2 (309.0 vs 266.5 ps); mux2_1 +17.5 % at P1 (218.5 vs 186.0 ps) | reports/kit_comparison.md:49-50, 59-60 (`make kit-compare`) | 15 |
| Core cells that draw Metal3 | none ("core cells ... contain no Metal3", docs/template.md:104; issue 15: no core cell on Metal3 track 1, the VDDH track) | 23 cells other than the up-shifters draw Metal3; 11 of them on track 1 (aoi21_1, dff_lctnut, lcdnut, lctnut, nand2_1, nand2_2, nand3_1, oai21_1, or2_1, xnor2_1, xor2_1) | `PYTHONPATH=. .venv/bin/python -c "from lodechain.cells import CELLS, generate as g; m = {n: [b for l, b in g(n).shapes if l == 'Metal3'] for n in CELLS if 'lsup' not in n}; print(sum(map(bool, m.values())), sorted(n for n, v in m.items() if any(b.y0 < 0.73 and b.y1 > 0.53 for b in v)))"` | 15 |
| XOR against the kit cells (`lodechain/checks/xor.py` near_pairs: contained >= CONTAIN = 0.85 or similarity >= NEAR = 0.5, over placements in eight orientations at offsets from same-size polygons, SIZE_TOL 20 nm, and gates) for a part of a kit cell inside a larger cell of ours, or a copy with every shape resized by more than 10 nm a side | found, as any copy of a kit cell (the XOR check's purpose: no kit cell copied or renamed, even in part) | sg13g2_inv_1 without its largest Activ and Metal1 polygons (0.65 of its drawn area), one site over, beside 16 um2 of other Metal1: contained 0.653, similarity 0.165, not found (CONTAIN cannot go much lower: a cell of ours holds 0.612 of sg13g2_inv_1 at the placements tried, 0.744 of sg13g2_fill_1 at some placement in a dense scan); inv_1 one site over with every shape grown / shrunk by 15 nm a side: 0.467 / 0.411, not found (10 nm a side: found, tests/test_limits_xor.py). Off its origin, mirrored, turned, inside a cell of ours three or more times its area, merged into its shapes: found (> 0.99, tests/test_limits_xor.py) | `PYTHONPATH=. .venv/bin/python -c "import klayout.db as k; from lodechain.checks.xor import _kit_regions as K, _Cell as C, _oriented as O, best; r=K()['sg13g2_inv_1']; o=O({'i': r})['i']; big=lambda n: k.Region(max(r[n].each(), key=lambda p: p.area())); part={n: (g - big(n) if n != 'GatPoly' else g).moved(480, 0) for n, g in r.items()}; part['Metal1'] += k.Region(k.Box(3000, 0, 7000, 4000)); print([[round(v, 3) for v in best(C(x), o)[:2]] for x in (part, {n: g.sized(15).moved(480, 0) for n, g in r.items()}, {n: g.sized(-15).moved(480, 0) for n, g in r.items()})])"` -> [[0.653, 0.165], [0.467, 0.284], [0.411, 0.277]] (contained, similarity) | 12 |
| CI time, `.ci/run` on a fresh clone, 2 cores (`taskset -c 0,1`) | within 60 min (DEVELOPERS: "CI ends within 60 min on 2 cores") | 55 min 49 s at b6c5269 with other work on the other 6 cores; 1 h 21 min 40 s at 0a70cc2 while a second CI and test runs shared the machine (its background re-characterization 3625 s vs 2965 s); the issue-12 benches and characterizer fixes added ~2700 CPU-s (3730 -> 6428 user). Not measured on an idle machine | docs/characterization.md, "Time"; `HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c 0,1 bash .ci/run` | 12 |
