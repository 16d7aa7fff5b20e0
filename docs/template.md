# The Lode-Chain row template

Every cell is drawn by `lodechain/cells/frame.py` on the template computed in `lodechain/template.py`.
Four numbers are our choices; every other level is derived there from the kit's rule table
(`lodechain/rules.py`, read from the kit's `sg13g2_tech_default.json`), so the values below are
what `python -c "from lodechain.template import template; print(template())"` prints today.

![lode_tiehi with the template's levels](img/template_tiehi.png)

(`make docs` redraws this picture from the generated GDS: `python -m lodechain.views.picture build/gds/lode_tiehi.gds lode_tiehi docs/img/template_tiehi.png --levels`.)

## Choices

| name | value | why |
|---|---|---|
| `TRACK_PITCH_Y` | 0.42 um | the kit tech LEF's Metal1/3/5 pitch |
| `TRACKS_PER_ROW` | 15 | row height 15 x 0.42 = **6.30 um**: room for a guard ring around each device band and for the latches' internal routing |
| `SITE_W` | 0.48 um | the kit tech LEF's Metal2/4 pitch; cell widths are whole sites |
| `RAIL_W` | 0.48 um | Metal1 VDD/VSS rails, centred on the row edges (y = 0 and y = 6.30), shared by rows flipped MX |

Routing grid seen by the cells: vertical (Metal2/4) tracks at x = 0.24 + 0.48 k (site centres),
horizontal (Metal1/3/5) tracks at y = 0.21 + 0.42 k (15 per row). Every signal pin is a Metal1 shape that
covers a Metal2 track with room for a Via1 (`V1.a` + 2 `V1.c`) over at least one Metal1 track.

## Levels (bottom to top)

| y (um) | what | derived from |
|---|---|---|
| 0 | VSS rail; contacted ptap strip, Activ +-0.15, pSD +-0.18 | `Cnt.a`/2 + `Cnt.c`; + `pSD.c1` |
| 0.48 | NMOS band bottom (NMOS bottom-aligned here) | strip pSD + max(`pSD.d`, `pSD.j`) |
| 1.895 | NMOS band top (widest NMOS finger 1.415 um) | 40 % of the free height |
| +0.14 .. +0.44 | gate bar above each NMOS, contacted | `Cnt.e`; bar contact Metal1 clears source Metal1 (`M1.b`, `M1.c1`) |
| 2.405 .. 2.555 | ptap ring, middle strip (uncontacted) | bar + `Gat.d`; `Act.a` |
| 2.795 | NWell bottom edge (fixed in every cell) | + `NW.f` |
| 3.035 .. 3.185 | ntap ring, middle strip (uncontacted) | + `NW.e`; `Act.a` |
| 3.395 | pSD band bottom (fixed) | PMOS band - `pSD.i` |
| 3.695 | PMOS band bottom (widest PMOS finger 2.125 um) | strip + bar + `Gat.d`; `pSD.i` + `pSD.d1` |
| 5.82 | PMOS band top (PMOS top-aligned here) | VDD strip - `pSD.d1` - `pSD.i`, and `Cnt.g1` |
| 6.12 | pSD band top | + `pSD.i` |
| 6.30 | VDD rail; contacted ntap strip Activ +-0.15 | |
| 6.69 | NWell top | strip + `NW.e` |

## Rings

Every cell carries a **ptap ring around its NMOS band** (the contacted strip under VSS, two sides,
an uncontacted middle strip) and an **ntap ring around its PMOS band** (contacted strip under VDD,
two sides, middle strip). The ring sides are centred on the cell's left and right edges
(Activ +-0.075 = `Act.a`/2, pSD +-0.155 = `pSD.a`/2), so abutting cells draw the same side and share it.
The tie Activ is one polygon per ring: every point of it lies within 3 um of a rail contact
(`LU.d`, `LU.d1` allow 6 um). Consequences:

- No gate poly crosses from NMOS to PMOS (it would make a device over the middle strips); the two gates
  of a CMOS pair are joined on Metal1 between the bands. This costs height, not area per device.
- Devices keep `x_dev_min` = 0.335 um from the cell edge (`pSD.a`/2 + `pSD.d` from the ring's pSD).
- The smallest cell with a device is 4 sites (1.92 um): an inverter is 1.92 x 6.30 = 12.10 um^2,
  beside `sg13g2_inv_1` at 1.44 x 3.78 = 5.44 um^2. The rings cost 2.2x area; they buy a guard ring around
  every device band, which the read-out user wants against latch-up and charge sharing.

## Fixed edges (what makes any two cells abut)

- NWell: x from -0.315 to W + 0.315 (`NW.e` beyond the ring side), y from 2.795 to 6.69, in every cell.
- pSD: the ptap ring's pSD, and one band over the PMOS region, x from 0.155 to W - 0.155, so two bands
  across an abutment are 0.31 apart (`pSD.b`). Cells without PMOS leave the band out; cells without NMOS
  (tap, fill) fill the ptap ring's interior with pSD so no notch below `pSD.b` appears.
- Rails, ring strips and tap contacts (one per site, at the site centre) are identical in every cell.

Checked by `tests/test_foundation_drc.py`: every cell beside every other cell (R0 and MY, in R0 and MX rows)
is clean in the kit's DRC (the 1.2 V cells in the abutment array with ragged row ends; every cell beside
each 3.3 V cell in the level-shifter array, whose rows are filled to one span: "Placement rule" below).
Each junction is placed once up to mirror symmetry: A|B (B mirrored or not) and its mirror image
B'|A' are the same check, since the kit's rules do not depend on handedness; the walks and their coverage
checks are in `lodechain/checks/arrays.py` (measured with gates added: the three arrays' kit DRC took 34 min
on 2 cores before this reduction).

## Cells in the template

- `lodechain/cells/stage.py`: one CMOS inverter stage, sources to the rails, drains joined on Metal1,
  gate bars contacted at the first (source) column, input on Metal1 between the two bars, drains strapped
  on Metal1 track 6 when there are several.
- Tap cell `lode_tap` (2 sites): contacted ptap and ntap columns. Fill cells `lode_fill_1/2/4/8`.

## The 3.3 V supply

Reserved now, so no core cell has to change when level shifters arrive: the 3.3 V supply (VDDH) enters
**on Metal3 straps over the cell, never on the shared Metal1 rails**. Core cells use no Metal3, so a
VDDH strap may run over any of them; a 3.3 V cell exposes VDDH as a Metal3 pin spanning its width and
keeps its HV NWell (on VDDH) apart from the core NWell by the kit's `NW.b1` (1.8 um). The section
"3.3 V cells" below gives the details of the level-shifter cells.

## 3.3 V cells

Written for the level shifters of issue 7 (`lodechain/cells/shifters.py`, `docs/level_shifters.md`).

**VDDH on Metal3.** The 3.3 V supply VDDH is never on the Metal1 rails (they stay VDD and VSS in every
cell). A cell that needs VDDH (the up-shifters `lode_lsup_*`) carries one Metal3 strap, Metal3 track 1
(y = 0.63 um from the VSS rail, width `Mn.a` = 0.20 um), from x = 0 to x = W, as its VDDH pin. Abutting
3.3 V cells continue the strap; the block ties it to vertical VDDH straps on Metal4. The reservation:

- track 1 of Metal3 (y = 0.63 um, and 6.30 - 0.63 um in a row flipped MX) belongs to VDDH over every 3.3 V cell;
  the strap is exactly `Mn.a` wide so the neighbouring Metal3 tracks 0 and 2 stay usable (`Mn.b`);
- the strap is reached from Metal1 by a Via1 and a Via2 under each HV PMOS source column (the Via2 is
  enclosed by the strap along its length, `Vn.c` across); no other Metal3 is drawn in any cell, so a
  core cell never blocks the strap and the strap never shorts to a core cell;
- core cells (and the down-shifters and `lode_iso`, which need no VDDH) contain no Metal3.

**Separate NWell.** The HV PMOS of a 3.3 V cell sit in their own NWell on VDDH, with contacted ntap
strips on both sides (VDDH). That NWell keeps `NW.b1` (1.8 um, PWell between NWells of different nets)
from every core NWell:

- from the core NWell under the VDD strip across the cell (bottom edge at y = 4.59 um, see nBuLay below)
  and of the row above flipped MX (5.91 um): so the VDDH NWell ends at y = 2.79 um;
- from the core NWell on the cell's edges (the ring sides, 0.315 um into the cell, which a neighbour's
  NWell also reaches): so it keeps 2.115 um from each edge it does not share with the core part;
- at the bottom `NW.f` (0.24 um) from the VSS tie strip: it starts at y = 0.39 um.

The kit deck cannot check `NW.b1` here: its DRC connectivity joins source and drain through the Activ
under every gate, so VDD, VDDH and VSS are one net to it and it applies `NW.b` (same net, 0.62 um) only.
`lodechain.cells.shifters.hv_well_problems` checks `NW.b1` geometrically, with the neighbours' NWell.

**Generated nBuLay.** The deck generates nBuLay under wide NWell (NWell shrunk by 1.495 um, grown by
0.495 um) and checks it for `NBL.a` (1.0 um width) and `NBL.b` (1.5 um space or notch). Rows share the
VDD rail flipped, so a 3.3 V cell's NWell meets the next row's there. With the core frame's NWell under the
VDD strip (0.39 um), a 3.3 V cell stacked with any core cell at some offsets leaves two generated nBuLay
blocks diagonal to each other about 1 um apart (kit DRC: `NBL.b`, shown in `tests/test_ls_layout.py`).
The island therefore keeps core NWell from y = 4.59 um to the rail (`shifters.island_nwell_bot()`): two
stacked cells then always share NWell at least 2 x 1.71 um tall about the rail, which generates a band of
nBuLay at least `NBL.a` wide joining all the others. Tested: the kit DRC of stacked rows and of the
abutment array is clean, and a model of the deck's generation is clean at every offset of two 3.3 V cells.

**Placement rule: the row sharing VDD with an up-shifter must not end beside its island.** One case
cannot be made clean by a cell in a 6.30 um row: where the row sharing the VDD rail with a 3.3 V up-shifter
*ends or starts* (no cell, not even a filler) within 3 um outside one of the cell's island edges while the
up-shifter's own row goes on, the generated nBuLay makes a neck below `NBL.a` (or a space below `NBL.b`):
the step of the NWell depth from a core cell's 3.5 um to the island's 1.71 um next to an empty row cannot
join; it would need 2.61 um, i.e. no room for the HV PMOS. Measured with a model of the deck's generation
at every site offset from 10 sites left to 10 sites right of `lode_lsup_1` / `lode_lsup_2` (R0; the
island is x = 2.08 um to W - 0.315 um): the failing neighbour-row starts are x = -0.48 .. 1.44 um and
the failing row ends x = W .. W + 1.92 um, all inside the 3 um window; the kit DRC reports `NBL.a` on one
of them (`tests/test_ls_layout.py`, `test_row_ends_fail_only_beside_the_island`,
`test_kit_drc_catches_a_row_ending_beside_the_island`). What is allowed (model, both R0 and MY, and kit DRC
of a VDDH row as `blocks/` makes it): the up-shifter's *own* row may end at either of its edges or stay
empty beside it, and both rows may end together at the cell's edge (`test_own_row_may_end_beside_the_up_shifter`,
`test_kit_drc_of_a_vddh_row_as_the_block_makes_it`). So: fill the rows next to up-shifters to their
ends (fillers, taps, endcaps), as placers do; the level-shifter abutment array
(`lodechain.checks.arrays.ls_abutment_array`, used by `tests/test_foundation_drc.py` and
`tests/test_ls_layout.py`) fills its rows to one span for this reason.

**`frame(..., island=(x0, x1), island_nwell_bot=y)`** (additive options; without them every cell is unchanged, checked by
comparing the GDS of the existing cells before and after): between x0 and x1 the frame draws no middle
ptap/ntap strips, no core NWell below y (default: `NW.e` below the VDD strip's Activ) and no pSD band, so
a 3.3 V cell can put its own wells there. Rails, rail tie strips, the ring sides on the cell edges and the NWell under
the VDD strip remain, so a 3.3 V cell abuts any cell like any other. At a cut inside the cell (x0 > the
NWell overhang) both core rings are closed by side strips; a cut at W - 0.315 um is an edge cut (the cell's
right ring side closes the rings).

**HV devices in the bands.** Thick-oxide devices (`sg13_hv_*`, ThickGateOx from `primitives.mos`) need
more room than the core levels give: ThickGateOx 0.27 um beyond their Activ (`TGO.a`) and 0.27 um from any
other Activ (`TGO.b`), `pSD.i1`/`pSD.j1` = 0.40 um, `NW.c1`/`NW.d1` = 0.62 um, and ThickGateOx at least
`TGO.e`/2 = 0.43 um from every cell edge, so that two cells' ThickGateOx across an abutment or a shared rail
keep `TGO.e` (0.86 um). In the core frame this puts HV NMOS Activ between 0.88 and 1.685 um and HV PMOS
Activ between 3.905 and 5.42 um (`shifters.dn_levels()`); in the island, HV NMOS from 0.88 um and HV PMOS
in the VDDH NWell from 1.01 to 2.17 um (`shifters.hv_levels()`).
