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
is clean in the kit's DRC.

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
