# Level shifters 1.2 V <-> 3.3 V and the isolation cell

Cells (issue 7): `lode_lsup_1`, `lode_lsup_2` (core 1.2 V -> 3.3 V), `lode_lsdn_1`, `lode_lsdn_2`
(3.3 V -> core 1.2 V) and `lode_iso` (isolation, X = A & !ISO). Generator: `lodechain/cells/shifters.py`;
schematics (hand-written): `cdl/lode_lsup_*.cdl`, `cdl/lode_lsdn_*.cdl`, `cdl/lode_iso.cdl`;
characterization: `lodechain/views/ls_char.py`; Liberty: `lodechain/views/liberty_ls.py` ->
`views/lib/lode_ls_typ_1p20V_3p30V_25C.lib`, `views/lib/lode_ls_slow_1p08V_3p00V_125C.lib`; Verilog:
`lodechain/views/verilog_ls.py` -> `views/verilog/lode_ls.v`; independent bench: `tests/bench/shifters.py`.
Measured figures: `reports/level_shifters.md`. The template rules for 3.3 V cells (wells, VDDH strap):
`docs/template.md`, section "3.3 V cells".

The kit has no standard-cell level shifter (its `sg13g2_LevelUp`/`LevelDown` exist only inside the IO pads,
without LEF or Liberty; `../shared/kit-notes.md` section 7). These cells are drawn here from scratch.

## Supplies

| name | what | where in the cell |
|---|---|---|
| VDD | core, 1.08 .. 1.32 V (1.20 typ) | Metal1 rail at y = 6.30, as every cell |
| VSS | ground | Metal1 rail at y = 0 |
| VDDH | 3.3 V domain, 3.00 .. 3.60 V (3.30 typ) | Metal3 strap over the whole up-shifter on Metal3 track 1 (y = 0.63); only the up-shifters have it |

The down-shifter needs no VDDH: its input comes from the VDDH domain, but it is supplied by VDD only.
The isolation cell is a core (VDD) cell.

## Circuits and sizing

`lode_lsup_d` (X = A, output on VDDH):

| device | type | W / L (um) | role |
|---|---|---|---|
| MN0 / MP0 | sg13_lv_nmos / pmos | 0.74 / 0.13, 1.12 / 0.13 | core inverter A -> AB (VDD) |
| MN1 | sg13_hv_nmos | 2.6 / 0.45 | pull-down of N1, gate A (driven with VDD only) |
| MN2 | sg13_hv_nmos | 2.6 / 0.45 | pull-down of N2, gate AB |
| MP1 | sg13_hv_pmos | 0.5 / 0.6 | N1 pull-up, gate N2 (cross-coupled) |
| MP2 | sg13_hv_pmos | 0.5 / 0.6 | N2 pull-up, gate N1 (cross-coupled) |
| MN3 / MP3 | sg13_hv_nmos / pmos | d x 1.0 / 0.45, d x 1.15 / 0.40 | output inverter N1 -> X on VDDH |

Sizing rule: the pull-downs see only VDD on their gates (1.08 V at the low end, against a thick-oxide
threshold), while the cross-coupled PMOS see the whole VDDH (3.6 V at the high end). MN1/MN2 are made as
wide as the island's NMOS band allows and MP1/MP2 narrow and long, so the NMOS win at the worst pairing
(VDD 1.08 V, VDDH 3.6 V, slow NMOS / fast PMOS). This was swept on the schematic at all five model
corners (tt, ss, sf, fs, ff) x {(1.08, 3.6), (1.08, 3.0), (1.32, 3.0)} before layout; every point switched.
After extraction the supply sweep (3 x 3 VDD x VDDH grid) is repeated at typ (tt, 25 C) and slow (ss, 125 C),
and at every model section (tt, ss, ff, sf, fs) at -40 C and 125 C, in `ls_char.simulate_sweep` and in
`tests/test_ls_char.py`. The weak keepers make the fall (A falls, X falls)
slower than the rise: N1 is pulled up by MP1 alone.
The cross-coupled pair leaves no static path: in either state one side's PMOS is off (its gate at VDDH)
and the other side's NMOS is off; the static currents are measured (report) and bounded by a test.

`lode_lsdn_d` (X = A, output on VDD): a thick-oxide inverter on VDD (MN0 sg13_hv_nmos 0.8 / 0.45,
MP0 sg13_hv_pmos 2 x 1.5 / 0.45) takes A up to VDDH on its gates (only the gate oxide sees 3.3 V: source and
drain stay within VDD), followed by a core inverter of drive d. The HV PMOS has only VDD of gate drive,
so it has two fingers of the tallest the PMOS band allows. Its input threshold is set by VDD
(about 0.6 V, measured in the DC transfer test), i.e. low in the VDDH swing: the pair's duty-cycle
distortion comes mostly from this.

`lode_iso`: core inverter A -> AN, NOR2(AN, ISO) -> X; ISO = 1 forces X = 0 ("clamp to 0").

## Layout

All five cells start from `frame()` (6.30 um row, VDD/VSS Metal1 rails, ptap ring round the NMOS, ntap
ring round the PMOS, shared ring sides on the edges).

- `lode_iso` and `lode_lsdn_*` use the core frame unchanged. The down-shifter's HV devices sit in the
  core bands with the HV spacings: NMOS Activ from 0.88 um (ThickGateOx `TGO.e`/2 from the cell edge, so a
  flipped neighbour row keeps `TGO.e`; `TGO.b` from the VSS tie; `pSD.j1`) to at most 1.685 um (`TGO.b`
  below the middle ptap strip); PMOS Activ 3.905 .. 5.42 um (`TGO.b` from both ntap strips, `pSD.i1` inside
  the pSD band, `NW.c1` inside the NWell, `TGO.e`/2 from the top edge); the first HV column `TGO.a` +
  `TGO.e`/2 from the cell edge. The heights come from `shifters.dn_levels()`.
- `lode_lsup_*` use `frame(..., island=(x0, x1))`: in the island the frame leaves out its middle strips,
  the core NWell and the pSD band and closes both core rings at x0 with side strips (the left part keeps
  the core inverter). In the island, left to right:
  1. a ptap ring (sides + top strip, the VSS tie strip as its bottom; one contacted square per side for
     `LU.d1`) round the HV NMOS MN1, MN2 (one Activ, shared VSS column) and MN3;
  2. the VDDH NWell, `NW.b1` (1.8 um) from every core NWell, including the island's NWell under the VDD
     strip (from 4.59 um, kept that deep for the generated nBuLay: `docs/template.md`), hence its top at
     2.79 um, with contacted ntap strips on VDDH on both sides of MP1, MP2 (one Activ, shared VDDH column)
     and MP3; a Metal1 VDDH bus under the PMOS joins strips and sources. The kit deck does not check this
     spacing here: its DRC connectivity joins source and drain through the Activ under each gate, so VDD,
     VDDH and VSS are one net to it and only `NW.b` (same net, 0.62 um) applies. `hv_well_problems()`
     checks `NW.b1` geometrically, neighbours included, and the tests show it catching a stretched well;
  3. `NW.b1` of empty substrate to the right-edge core NWell.
  Vertical levels come from `shifters.hv_levels()`: HV PMOS Activ 1.01 .. at most 2.17 um (`NW.c1` in the
  VDDH NWell), HV NMOS from 0.88 um (`TGO.e`/2 + ThickGateOx extension from the cell edge).
- ThickGateOx: `primitives.mos` adds it per HV device (TGO.a = 0.27 um beyond the Activ, and beyond the
  gate end caps so TGO.c holds); the cells add one bounding rectangle per device group so neighbouring
  devices share one ThickGateOx shape (no `TGO.e` notch). Checked against TGO.a..f, Gat.a3/a4, Gat.b1,
  pSD.i1/j1, NW.c1/d1/f1 by the kit deck: the primitive is right for HV devices and was not changed.
- Routing in the up-shifter: the inputs of the two pull-downs are A and AB, which sit on either side of
  the core inverter's output line; A passes under that line on a GatPoly jumper (the core NMOS gate bar
  extended to a contact right of the AB line). N1, N2, X and AB run on four Metal1 tracks above the devices
  (the topmost `M1.e` below the 0.48 um VDD rail); a terminal that would cross another net's track rises on
  a short Metal2 jumper. The cells use Metal2 only for these jumpers and Metal3 only for VDDH.
- Pins: A (Metal1, the core inverter's input line), X (Metal1, its channel track in the up-shifter),
  VDDH (Metal3 strap, full width), VDD/VSS (rails). `lode_iso`: A, ISO, X on Metal1.

## Checks and their damaged copies (tests/test_ls_*.py)

| check | what | damaged copy it catches |
|---|---|---|
| kit DRC (`run_drc.py --no_density`) | all five cells clean | up-shifter with the HV PMOS pSD pulled in to 0.20 um beyond the gates (`pSD.i1`) |
| NW.b1 of the VDDH NWell (`shifters.hv_well_problems`) | 1.8 um from the cell's core NWell and from the neighbours' (edges, row above) | VDDH NWell stretched 1 um towards the edge; raised 0.1 um towards the row above |
| abutment (kit DRC) | `tests/test_foundation_drc.py`: every registered cell (R0/MY) on both sides of each of the four level shifters (R0/MY), rows N/MX sharing rails, rows filled with `lode_fill_1` to one span (`checks.arrays.ls_abutment_array`); `lode_iso` (no ThickGateOx) is in the 1.2 V abutment array as well; `tests/test_ls_layout.py`: the five cells, inv_1 and tap beside each of the five cells, the same way | a walk with one neighbour left out (pair bookkeeping); the cases below |
| placement rule (nBuLay model) | a row sharing VDD that ends or starts at any site from 10 sites left to 10 right of an up-shifter fails `NBL.a`/`NBL.b` only within 3 um outside an island edge | an up-shifter with a 1.1 um deeper island NWell over 4 um in its middle (fails away from the edges); kit DRC of a row ending 1.44 um right of `lode_lsup_1`: `NBL.a` |
| placement rule, what is allowed (nBuLay model, kit DRC) | the up-shifter's own row ending at either edge or empty beside it, both rows ending at its edge (R0 and MY, model); a VDDH row as `blocks/` makes it (two up-shifters, empty stretches, a tap; the row above full of fillers): kit DRC clean | (the model's damaged copies above) |
| stacked rows, generated nBuLay | kit DRC of two full rows sharing VDD with 3.3 V cells at offset 32 sites; a model of the deck's nBuLay generation at every offset | the island with the core frame's NWell under the VDD strip: `NBL.b` |
| kit LVS against the hand CDL | all five match | up-shifter with MP1's gate cut between Activ and gate bar (floating gate) |
| function / static current | after extraction: X follows A at typ and slow, static current of each supply below `STATIC_MAX` in both states | the same gate-cut layout, extracted without the LVS gate |
| supply sweep | both edges, full swing, at all of VDD {1.08, 1.2, 1.32} x VDDH {3.0, 3.3, 3.6}, at typ and slow | netlist with the pull-downs shrunk to 0.3 um (they lose against the keepers) |
| every corner | the same grid at each model section (tt, ss, ff, sf, fs) at -40 C and 125 C (`ls_char.model_corners`) | (same check as the sweep) |
| output swing | X within 1 % of each rail after each edge | netlist whose output PMOS source is tied to VDD instead of VDDH |
| DC transfer | non-inverting, monotonic, rail to rail within 1 % at both input rails, threshold inside the input swing | netlist with MN1's gate (A) tied to VSS |
| duty-cycle distortion | lsup_d -> lsdn_d at 100 MHz: within 10 % of the period | netlist with the keepers MP1/MP2 5 x longer |
| Liberty attributes | level-shifter / isolation attributes present, every named voltage in a voltage_map | a copy without the VDDH voltage_map |
| OpenSTA | `sta` reads each file without error or warning and times a -> lsup_1 -> lsdn_1 -> iso -> y | a copy with a broken cell group |
| Liberty numbers | three table points per arc re-simulated from the extracted cells equal the committed ones within 1e-3 relative (as the main library; measured: 4.3e-6, the 6 printed digits) | a copy with one delay changed by 5 % |
| independent bench (`tests/test_bench_shifters.py`, `tests/bench/shifters.py`) | every Liberty entry type of the five cells re-measured at typ and slow by code apart from the characterizer (section "Independent bench") | one cell_fall x2; cell_rise / cell_fall swapped in one group; timing_sense swapped (a shifter, the iso ISO arc); one VDDH internal_power halved; one leakage x2; level_shifter_type swapped; std_cell_main_rail on VDDH; A's related_power_pin on VDDH |
| Verilog models (`tests/test_ls_verilog.py`) | `views/verilog/lode_ls.v` is what the committed typ Liberty gives; `tests/cases/ls_all.v` (every shifter, the iso cell, a core buffer) compiles with `iverilog -g2012` with `lode.v`, with and without `USE_POWER_PINS`, and simulates to X = A / X = A & !ISO in all 8 input states; with `-gspecify` each shifter's X moves its Liberty cell_rise / cell_fall after A | a Liberty with lode_lsup_1's cell_rise x 1.5 (stale file); lode_iso as A \| ISO (logic); lode_lsup_2 left out ("Unknown module type") |

## Commands

    make ls-views          # GDS, extraction, characterization (typ, slow), Liberty -> views/lib/lode_ls_*.lib,
                           # Verilog -> views/verilog/lode_ls.v; prints the tables of reports/level_shifters.md
    .venv/bin/python -m pytest -q tests/test_ls_*.py tests/test_bench_shifters.py

## Verilog

`views/verilog/lode_ls.v` (`python -m lodechain.views.verilog_ls`, run by `make ls-views`): one module per
cell in the style of `views/verilog/lode.v` (the same `lodechain.views.verilog.module`: `assign X = <Liberty
function>;`, one `specify` path per timing group with cell_rise / cell_fall at input slew 0.0966 ns, load
0.0234 pF), power pins the cell's pg_pins (VDD, VDDH on the up-shifters, VSS) under `ifdef USE_POWER_PINS`.
It is written from the committed typ Liberty, not from the characterization data: the file is a function
of a file the independent bench checks, so its test regenerates and compares it without characterizing.
It is a file of its own (not in `lode.v`): `lode.v` belongs to the core characterization, whose CI
comparison hashes `lodechain/views/verilog.py`. A design that uses both compiles `lode.v` and `lode_ls.v`.

## Independent bench (issue 12)

`tests/bench/shifters.py`, called by `tests/test_bench_shifters.py`. It imports nothing of the
characterizer (the test loads every bench module in a fresh interpreter and finds no `lodechain.char`,
`lodechain.views.ls_char` or `lodechain.views.liberty_ls`); it shares with it only the kpex netlists
(`lodechain.extract`), the kit models and the Liberty it reads (`lodechain.views.libparse`). Per cell and
corner:

- voltages: the header's `voltage_map` must be the corner as the spec states it (typ VDD 1.20 V / VDDH
  3.30 V / 25 C, slow 1.08 V / 3.00 V / 125 C; `tests/bench/sim.py`), and the bench drives every pg_pin
  with its `voltage_name`'s value: the delays are measured at both supplies' corner values. An input swings
  to its `input_signal_level` (else `related_power_pin`) voltage, an output is measured against its
  `related_power_pin`'s: delay thresholds 50 % of the INPUT swing / of the OUTPUT supply, slews 20-80 % of
  the pin's own swing, as the header states them;
- tables: cell_rise / cell_fall, rise / fall_transition and, PER SUPPLY, each internal_power group's
  rise / fall_power against the energy of its `related_pg_pin` (every power pin must have a group) at four
  grid points of the tables' own axes (the four corners: fastest and slowest slew at the smallest and at the
  largest load; 0.0966 ns / 0.0234 pF; 0.3294 ns / 0.3 pF), states and senses from the Liberty's `function` / `when` (`tests/bench/comb.py`'s
  `instances`, the worst state a group covers); rise / fall / pin capacitance (input charge / input swing);
- DC: leakage per state and per supply (`when` and `related_pg_pin`), cell_leakage_power (mean over the
  states of the total), `function`; the output right at the four corners of input_voltage_range x
  output_voltage_range;
- attributes against the circuit: pg_pins = the netlist's supply ports, pg_type by voltage, voltage_name =
  the port; `std_cell_main_rail` = the label of the Metal1 pin along the cell's top edge (GDS);
  `related_power_pin` / `related_ground_pin` of an input = the body nets of the PMOS / NMOS its gates drive
  (netlist, resistor networks joined), of an output = the supply its measured high level is; every net above
  VDD (VDDH, a VDDH-level pin) touches only thick-oxide devices; `is_level_shifter` iff the pin levels
  differ, `level_shifter_type` LH/HL from them, `level_shifter_data_pin`, `power_down_function` naming the
  cell's pg_pins; `lode_iso`: `is_isolation_cell`, one `isolation_cell_enable_pin` that holds X at one
  value at one level (also with the data input floating at half swing) and lets X follow the data at the
  other, `isolation_cell_data_pin` on the others.

The isolation cell's tables, capacitances and leakage go through `tests/bench/comb.py` unchanged (one supply).
Tolerances are comb.py's: delay and transition 5 % + 1 ps, energy 10 % + 2e-5 pJ, capacitance 5 % +
1e-5 pF, leakage 5 % + 0.5 pW; nothing measured gave a reason to change them (after the fixes below the
largest bench-to-Liberty differences are 1.5 % on energy, at lode_lsup_1 slow 0.3294 ns / 0.3 pF VDDH
fall_power, where the characterizer's window is shorter). The largest step is comb.py's 2 ps (10 ps made
lode_lsdn_1's 19 ps rise transition, typ, fastest slew, 0.001 pF, 6.8 % long), except in a long window:
window / 2000, at most 10 ps, as long as every measured delay and transition spans at least 40 simulator
points (else the step halves); against 2 ps everywhere, on the four shifters at typ and slow, that changed
delays by at most 0.13 %, transitions 0.02 %, energies 1.1 % (4.7e-5 pJ), capacitances 0.7 %, for half the
CPU. A window is settled when the
output is within 2 % of its rail and every supply's mean current over the window's last 100 ps, less the
load's, is within 1 nA of its DC value (or what could still flow is worth less than half the energy
tolerance); otherwise the window doubles. The windows lie on half steps: ngspice 45 stopped with
"Timestep too small" when the input's PWL corner fell on a multiple of the 2 ps step (a 20 ns window).

What it cannot tell: which of A and ISO is meant as the enable. X = A & !ISO is symmetric in the circuit
too (A = 0 also holds X at 0, also with ISO at half swing); the bench checks that the pin named enable
clamps and the data pin passes, not which input comes from the domain that powers down.

Run time (2 cores, `taskset -c 2,3`): `/usr/bin/time .venv/bin/python -m pytest -q
tests/test_bench_shifters.py`: 37.7 s wall, 65.3 s user (the 10 cell-corners measured once, then 20 tests;
a damaged copy asks for the same stimulus and reuses the measurement).

## Characterization fixes (issue 12)

An outside check and the bench above found the committed level-shifter Liberty wrong at the slow corner
(delays, VDDH and VDD energies) and in the up-shifters' VDDH leakage. Root causes in
`lodechain/views/ls_char.py`, each measured:

1. **Windows settled on X only.** `SETTLE_BASE` was 1.5 ns ("the up-shifter needs ~1.6 ns at ss/125 C
   before its output moves fully"): at slow, lode_lsup_1 at 0.0186 ns / 0.001 pF had X at 2.982 V (within
   the 1 % margin) at the end of its 1.57 ns rise window while the cross-coupled pair's other node, pulled
   up by the 0.5 / 0.6 um keeper, was still moving: VDDH drew 37 uA at the window's end (it falls below
   1 nA about 3-4 ns after the edge). The fall edge then started from that unsettled pair, and the charge
   after the window's end was not counted. Fix: a window is settled only when every supply's mean current
   over its last 100 ps (at least 10 steps), less the load's current (a 0 V source in series with the
   load), is within 2 nA (`I_SETTLE`) of the DC value of the new state; `SETTLE_BASE` 4 ns for the
   up-shifters (1.5 ns for the down-shifters); unsettled points rerun with 4x the window as before.
2. **Static current subtracted from point values at the window edges**, -V (Q - (i(start) + i(end)) / 2 x
   window): with the short window the end value was switching current (lode_lsup_1 slow, same point:
   29 fC = 0.087 pJ taken off the VDDH rise, 40 fC = 0.12 pJ off the fall). Settled or not, a supply
   current's point value rings with ngspice's trapezoidal method (+-6 nA about the mean at ss/125 C, on
   alternate steps), up to 6 nA x window of error: lode_lsup_2's VDD rise_power at 2.5074 ns / 0.001 pF
   was 0.00226 pJ for 0.00068 pJ. Fix: the static currents are the DC operating points of both states,
   solved in the same deck; the state before the input's 50 % crossing until then, the state after it from
   then on.
3. **The load's charge taken as a full swing**: C_load x VDDH^2 off the rise while the integral held only
   the charge delivered until the window's end (X at 98.5-99 %): 0.3 pF x 3 V x 0.015 V = 0.014 pJ too
   much at 0.3294 ns / 0.3 pF, slow. Fix: C_load x V_out x (X step in the window).
4. **A 1 TOhm resistor on X in the DC states** (`Rx out_x 0 1e12`, while the report said "X open"): with X
   high it drew V(X)^2 / 1e12 from the output supply: 10.9 pW at typ (3.3 V), 9.0 pW at slow on VDDH of the
   up-shifters (lode_lsup_1 typ state A: 12.70 pW for 1.81 pW, 7x), 1.44 / 1.17 pW on VDD of the
   down-shifters (inside the bench's 5 %; found by reading the deck). Fix: X open.

Before / after (`make ls-views`; "bench" is tests/bench/shifters.py on the same netlists):

| cell | entry | corner | Liberty before | bench | Liberty after |
|---|---|---|---|---|---|
| lode_lsup_1 | cell_fall (0.0186 ns, 0.001 pF) | slow | 1.161 ns | 1.542 ns | 1.542 ns |
| lode_lsup_1 | cell_fall, 0.001 pF column, slew 0.0186 .. 2.5074 ns | slow | 1.161 .. 1.953 ns | | 1.542 .. 1.952 ns |
| lode_lsup_1 | VDDH fall_power (0.0186 ns, 0.001 pF) | slow | 0.1120 pJ | 0.3047 pJ | 0.3047 pJ |
| lode_lsup_1 | VDDH rise_power (0.0186 ns, 0.001 pF) | slow | 0.2423 pJ | 0.3474 pJ | 0.3474 pJ |
| lode_lsup_1 | VDDH rise_power (0.3294 ns, 0.3 pF) | slow | 0.2245 pJ | 0.2901 pJ | 0.2896 pJ |
| lode_lsup_1 | VDDH fall_power (0.3294 ns, 0.3 pF) | slow | 0.2263 pJ | 0.2734 pJ | 0.2692 pJ |
| lode_lsup_1 | VDD rise_power (0.0186 ns, 0.001 pF) | slow | -0.000839 pJ | -0.001622 pJ | -0.001623 pJ |
| lode_lsup_2 | VDDH rise_power (2.5074 ns, 0.001 pF) | slow | 0.3457 pJ | 0.5708 pJ | 0.5707 pJ |
| lode_lsup_2 | VDDH fall_power (2.5074 ns, 0.001 pF) | slow | 0.1918 pJ | 0.4050 pJ | 0.4050 pJ |
| lode_lsup_2 | VDD rise_power (2.5074 ns, 0.001 pF) | slow | 0.00226 pJ | 0.000685 pJ | 0.000684 pJ |
| lode_lsup_1 | leakage, state A, VDDH | typ | 12.70 pW | 1.809 pW | 1.809 pW |
| lode_lsup_2 | leakage, state A, VDDH | typ | 13.08 pW | 2.187 pW | 2.188 pW |
| lode_lsup_1 | leakage, state A, VDDH | slow | 126.6 pW | 117.6 pW | 117.6 pW |
| lode_lsup_1 | cell_leakage_power | typ | 54.94 pW | 49.49 pW | 49.49 pW |
| lode_lsdn_1 | leakage, state A, VDD | typ | 42.29 pW | 40.85 pW | 40.85 pW |
| lode_lsdn_1 | VDD rise_power (0.0186 ns, 0.3 pF) | typ | -0.01130 pJ | -0.00954 pJ | -0.00935 pJ |
| lode_lsup_1 | VDD rise_power (0.0186 ns, 0.3 pF) | typ | -0.00186 pJ | -0.00222 pJ | -0.00227 pJ |
| lode_lsup_1 | VDDH rise_power (0.0186 ns, 0.3 pF) | slow | 0.2254 pJ | 0.2922 pJ | 0.2915 pJ |
| lode_lsup_2 | VDDH rise_power (2.5074 ns, 0.3 pF) | slow | 0.3617 pJ | 0.4402 pJ | 0.4401 pJ |

On the old files the bench reported 6 differences at typ and 23 at slow (the rows above and the other
0.3 pF corners of the up-shifters' VDDH energies at slow, 16-23 % low); lode_lsdn_2 and lode_iso agreed
at both corners, lode_lsdn_1 at slow. On the regenerated files it reports none. Apart from the rows above,
the down-shifters' energies moved by at most 5.3 % (VDD energies in the 0.3 pF column, cause 2) and their
delays, transitions and capacitances by at most 2.5e-4; lode_iso (`lodechain.char.bench`'s benches) is
unchanged. The Verilog models were missing (`iverilog`: "Unknown module type"): `views/verilog/lode_ls.v`
above.

## Placement

The row that shares the VDD rail with an up-shifter must not end (or start) within 3 um outside one of
the cell's island edges while the up-shifter's own row goes on (the island is x = 2.08 um to W - 0.315 um
in R0). There the generated nBuLay makes a neck below `NBL.a` (or a space below `NBL.b`): measured with a
model of the deck's generation at every site offset (`test_row_ends_fail_only_beside_the_island`;
lode_lsup_1 R0 with a fill row: failing row starts at x = -0.48 .. 1.44 um, row ends at 15.84 .. 17.76 um),
and shown by the kit DRC on one of them. No cell drawn inside its 6.30 um row can avoid it: the island's
core NWell under the VDD strip would have to reach 2.61 um below the rail (it reaches 1.71 um) to join the
nBuLay of a core cell in its own row, and that leaves no room for the VDDH NWell and its `NW.b1`
(docs/template.md). Allowed: the up-shifter's own row ending at its edge or empty beside it, and both rows
ending together at its edge (`test_own_row_may_end_beside_the_up_shifter`). Rows filled to their ends
(fillers, taps, endcaps), as a placer makes them, are clean with every cell: the level-shifter abutment
array. See "Placement rule" in `docs/template.md`.

For the OpenROAD block (`blocks/`: up-shifters FIRM in R0 rows with a placement blockage over the rest of
those rows): the row above each VDDH row (MX, sharing its VDD rail) must be filled to the core's ends; the
VDDH row itself may stay empty under its blockage. The kit DRC of such a row is clean
(`test_kit_drc_of_a_vddh_row_as_the_block_makes_it`).
