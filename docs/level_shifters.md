# Level shifters 1.2 V <-> 3.3 V and the isolation cell

Cells (issue 7): `lode_lsup_1`, `lode_lsup_2` (core 1.2 V -> 3.3 V), `lode_lsdn_1`, `lode_lsdn_2`
(3.3 V -> core 1.2 V) and `lode_iso` (isolation, X = A & !ISO). Generator: `lodechain/cells/shifters.py`;
schematics (hand-written): `cdl/lode_lsup_*.cdl`, `cdl/lode_lsdn_*.cdl`, `cdl/lode_iso.cdl`;
characterization: `lodechain/views/ls_char.py`; Liberty: `lodechain/views/liberty_ls.py` ->
`views/lib/lode_ls_typ_1p20V_3p30V_25C.lib`, `views/lib/lode_ls_slow_1p08V_3p00V_125C.lib`.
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

## Commands

    make ls-views          # GDS, extraction, characterization (typ, slow), Liberty -> views/lib/lode_ls_*.lib
    .venv/bin/python -m pytest -q tests/test_ls_*.py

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
