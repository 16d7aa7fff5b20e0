"""Level shifters and isolation cell (issue 7): kit DRC and LVS of the five cells, the 3.3 V template
(VDDH NWell NW.b1 from every core NWell, VDDH only on the Metal3 strap), and damaged copies the checks
must catch."""
from __future__ import annotations

import math
import re

import klayout.db as kdb
import pytest

import lodechain.cells.shifters as S
from lodechain.cells.shifters import NBL_GEN_GROW, NBL_GEN_SHRINK, hv_levels, hv_well_problems, lsup
from lodechain.extract import kit_lvs
from lodechain.checks.kit import complete_dbs, run_drc
from lodechain.geometry import Box, Cell, write_gds
from lodechain.rules import layer, rule
from lodechain.template import ROW_H, SITE_W, template

from conftest import BUILD, PEX, ROOT, parallel

LS = ["lode_lsup_1", "lode_lsup_2", "lode_lsdn_1", "lode_lsdn_2", "lode_iso"]
OUT = BUILD / "ls"


@pytest.fixture(scope="module")
def cells():
    """Only the level-shifter cells, generated here (not every registered cell)."""
    from lodechain.cells import generate
    return {n: generate(n) for n in LS}


@pytest.fixture(scope="module")
def gds(cells):
    from lodechain.geometry import write_gds
    return {n: write_gds(BUILD / "ls" / "gds" / f"{n}.gds", c) for n, c in cells.items()}


def test_ls_cells_match_their_cdl(gds):
    res = parallel(lambda n: (n, kit_lvs(gds[n], n, PEX)), LS)        # shared with the extraction
    assert all(r.match for _, r in res), f"LVS mismatch: {[(n, str(r.run_dir)) for n, r in res if not r.match]}"


@pytest.mark.parametrize("name", ["lode_lsup_1", "lode_lsup_2"])
def test_vddh_nwell_keeps_nw_b1_from_every_core_nwell(cells, name):
    """The kit deck sees VDD, VDDH and VSS as one net (its connectivity runs through the channels) and so
    checks only NW.b between the wells: NW.b1 is checked by shifters.hv_well_problems."""
    assert hv_well_problems(cells[name]) == []


def test_well_check_catches_the_vddh_nwell_stretched_towards_the_edge():
    c = lsup(1)
    m = c.marks["hv_nwell"]
    c.rect("NWell", m.x1 - 0.1, m.y0, m.x1 + 1.0, m.y1)
    assert hv_well_problems(c)


def test_well_check_catches_the_vddh_nwell_raised_towards_the_row_above():
    c = lsup(1)
    m = c.marks["hv_nwell"]
    c.rect("NWell", m.x0, m.y0, m.x1, m.y1 + 0.1)
    assert hv_well_problems(c)


def vddh_problems(cell) -> list[str]:
    """VDDH must be one Metal3 pin spanning the cell on its reserved track, and nothing else."""
    lv = hv_levels()
    pins = cell.pins.get("VDDH", [])
    out = []
    if len(pins) != 1:
        out.append(f"{len(pins)} VDDH pin shapes")
    for metal, b in pins:
        if metal != "Metal3":
            out.append(f"VDDH on {metal}")
        elif not (b.x0 <= 0 and b.x1 >= cell.width and b.y0 < lv.vddh_y < b.y1):
            out.append(f"VDDH strap {b} does not span the cell on y = {lv.vddh_y}")
    return out


@pytest.mark.parametrize("name", ["lode_lsup_1", "lode_lsup_2"])
def test_vddh_is_one_metal3_strap(cells, name):
    assert vddh_problems(cells[name]) == []


def test_vddh_check_catches_vddh_on_metal1():
    c = lsup(1)
    c.pin("VDDH", "Metal1", Box(0, 0.5, 1.0, 0.66))
    assert vddh_problems(c)


# ---------------------------------------------------------------- abutment and stacked rows
def old_island_lsup():
    """The damaged design: the island's core NWell only NW.e under the VDD strip (as a core frame's)."""
    keep = S.island_nwell_bot
    S.island_nwell_bot = lambda: round(ROW_H - template().tap_act_half - rule("NW_e"), 4)
    try:
        c = lsup(1)
    finally:
        S.island_nwell_bot = keep
    c.gds_cell.name = "lode_lsup_1_old_island"
    return c


FILL = 14      # inverters on each side of the level shifters in the stacked rows


def stacked_rows(lower, upper, k: int) -> Cell:
    """Two rows sharing the VDD rail, full of lode_inv_1, `lower` at x = 0 and `upper` (flipped MX) k sites
    to the right: every relative position of two 3.3 V cells' islands in stacked rows, as a placer makes it."""
    from lodechain.cells import generate
    inv = generate("lode_inv_1")
    top = Cell(f"ls_stack_{k}")
    for c, x0, y, mx in ((lower, 0.0, 0.0, False), (upper, k * SITE_W, 2 * ROW_H, True)):
        top.add_ref(c, x0, y, x_reflection=mx)
        for j in range(FILL):
            top.add_ref(inv, x0 - (j + 1) * inv.width, y, x_reflection=mx)
            top.add_ref(inv, x0 + c.width + j * inv.width, y, x_reflection=mx)
    return top


def nbl_notches(lower, upper, k: int) -> int:
    """NBL.b (space or notch < 1.5 um) of the nBuLay the kit deck generates (NWell sized -1.495, +0.495 um)
    from the two stacked rows, away from the row ends: a model of the deck's check, for all offsets."""
    from lodechain.cells import generate
    inv = generate("lode_inv_1")
    reg = kdb.Region()

    def add(c, dx, dy, mx):
        for lay, b in c.shapes:
            if lay == "NWell":
                y0, y1 = (-b.y1, -b.y0) if mx else (b.y0, b.y1)
                reg.insert(kdb.Box(*(round(v * 1000) for v in (b.x0 + dx, y0 + dy, b.x1 + dx, y1 + dy))))
    for c, x0, y, mx in ((lower, 0.0, 0.0, False), (upper, k * SITE_W, 2 * ROW_H, True)):
        add(c, x0, y, mx)
        for j in range(FILL):
            add(inv, x0 - (j + 1) * inv.width, y, mx)
            add(inv, x0 + c.width + j * inv.width, y, mx)
    reg.merge()
    nbl = reg.sized(round(-NBL_GEN_SHRINK * 1000)).sized(round(NBL_GEN_GROW * 1000))
    d = round(rule("NBL_b") * 1000)
    inner = kdb.Region(kdb.Box(round(-8 * inv.width * 1000), -10 ** 7, round((upper.width + lower.width + 8 * inv.width) * 1000), 10 ** 7))
    return (nbl.space_check(d).polygons() & inner).count() + (nbl.notch_check(d).polygons() & inner).count()


@pytest.mark.parametrize("pair", [("lode_lsup_1", "lode_lsup_1"), ("lode_lsup_1", "lode_lsup_2"),
                                  ("lode_lsup_2", "lode_lsup_1"), ("lode_lsup_2", "lode_lsup_2")])
def test_stacked_rows_leave_no_nbl_notch_at_any_offset(cells, pair):
    lo, up = cells[pair[0]], cells[pair[1]]
    span = math.ceil(max(lo.width, up.width) / SITE_W) + 2
    bad = [k for k in range(-span, span + 1) if nbl_notches(lo, up, k)]
    assert bad == [], f"NBL.b notches with the upper cell at these site offsets: {bad}"


STACK_K = 32   # an offset at which the old island leaves a notch (found by the model)


def test_nbl_model_catches_the_old_island():
    old = old_island_lsup()
    assert nbl_notches(old, old, STACK_K) > 0


# ---------------------------------------------------------------- placement rule: rows ending beside an island
ROW_END_KEEP = 3.0   # um: a row sharing the VDD rail must not end within this distance outside an island edge


def row_end_rows(cell, k: int, ends: bool) -> Cell:
    """`cell` (R0) in a row of lode_inv_1; the row sharing its VDD rail (MX) full of lode_fill_1 up to
    x = k sites (ends=True) or from there on (ends=False): a neighbouring row that ends or starts there."""
    from lodechain.cells import generate
    inv, fill = generate("lode_inv_1"), generate("lode_fill_1")
    top = Cell(f"ls_rowend_{cell.name}_{k}_{int(ends)}")
    top.add_ref(cell, 0.0, 0.0)
    for j in range(FILL):
        top.add_ref(inv, -(j + 1) * inv.width, 0.0)
        top.add_ref(inv, cell.width + j * inv.width, 0.0)
    xe = k * SITE_W
    x = -FILL * inv.width
    while x < cell.width + FILL * inv.width - 1e-9:
        if (x < xe - 1e-9) == ends:
            top.add_ref(fill, x, 2 * ROW_H, x_reflection=True)
        x += fill.width
    return top


def nbl_model_problems(top: Cell) -> int:
    """NBL.a (width < 1.0 um) and NBL.b (space or notch < 1.5 um) of the nBuLay the kit deck generates
    (ihp-sg13g2.drc: NWell sized -1.495 um, then +0.495 um) from the flattened layout's NWell."""
    ly = kdb.Layout()
    ly.read(str(write_gds(OUT / "model" / f"{top.name}.gds", top)))
    t = ly.top_cell()
    nw = kdb.Region(t.begin_shapes_rec(ly.find_layer(*layer("NWell")))).merged()
    nbl = nw.sized(round(-NBL_GEN_SHRINK * 1000), 3).sized(round(NBL_GEN_GROW * 1000), 3)
    return (nbl.width_check(round(rule("NBL_a") * 1000)).count() + nbl.space_check(round(rule("NBL_b") * 1000)).count()
            + nbl.notch_check(round(rule("NBL_b") * 1000)).count())


def row_end_failures(cell) -> list[tuple[float, bool]]:
    """(x of the neighbouring row's end, ends) for every site offset where the model finds NBL.a/NBL.b."""
    n = round(cell.width / SITE_W)
    return [(round(k * SITE_W, 4), ends) for ends in (True, False) for k in range(-10, n + 11)
            if nbl_model_problems(row_end_rows(cell, k, ends))]


def outside_island_edges(cell, fails) -> list:
    """Failures that are not within ROW_END_KEEP outside an island edge (the placement rule's window)."""
    x0, x1 = cell.marks["island"]
    return [(x, e) for x, e in fails if not (x0 - ROW_END_KEEP <= x <= x0 or x1 <= x <= x1 + ROW_END_KEEP)]


@pytest.mark.parametrize("name", ["lode_lsup_1", "lode_lsup_2"])
def test_row_ends_fail_only_beside_the_island(cells, name):
    """The placement rule of docs/template.md, measured: a neighbouring row (sharing VDD) that ends or starts
    at any site from 10 sites left of the cell to 10 sites right of it leaves generated nBuLay below NBL.a /
    NBL.b only when its end lies within ROW_END_KEEP outside an island edge (a full row is clean)."""
    fails = row_end_failures(cells[name])
    assert fails, "no failing row end found: the placement rule would be unnecessary; update docs/template.md"
    assert outside_island_edges(cells[name], fails) == []


def test_row_end_window_check_catches_a_step_inside_the_island():
    """A damaged up-shifter whose island core NWell is 1.1 um deeper over 4 um in its middle (a depth step like
    the island edges'): row ends beside that step fail, outside the window of the island edges."""
    c = lsup(1)
    x0, x1 = c.marks["island"]
    xm = round((x0 + x1) / 2, 2)
    c.rect("NWell", xm - 2.0, 3.5, xm + 2.0, hv_levels().island_nw_bot + 0.1)
    c.gds_cell.name = "lode_lsup_1_island_step"
    assert outside_island_edges(c, row_end_failures(c))


def own_row_rows(cell, left: int, right: int, nb_x0: float, nb_x1: float, my: bool) -> Cell:
    """`cell` (R0 or MY) at x = 0 with `left` / `right` lode_inv_1 beside it in its own row (0: the row ends
    at the cell's edge), and the row sharing its VDD rail (MX) full of lode_fill_1 from nb_x0 to nb_x1."""
    from lodechain.cells import generate
    from lodechain.checks.arrays import _place
    inv, fill = generate("lode_inv_1"), generate("lode_fill_1")
    top = Cell(f"ls_ownrow_{cell.name}_{left}_{right}_{round(nb_x0 * 100)}_{round(nb_x1 * 100)}_{int(my)}")
    _place(top, cell, 0.0, 0.0, my, False)
    for j in range(left):
        _place(top, inv, -(j + 1) * inv.width, 0.0, False, False)
    for j in range(right):
        _place(top, inv, cell.width + j * inv.width, 0.0, False, False)
    x = nb_x0
    while x < nb_x1 - 1e-9:
        _place(top, fill, x, ROW_H, False, True)
        x += fill.width
    return top


@pytest.mark.parametrize("my", [False, True], ids=["R0", "MY"])
@pytest.mark.parametrize("name", ["lode_lsup_1", "lode_lsup_2"])
def test_own_row_may_end_beside_the_up_shifter(cells, name, my):
    """The other side of the placement rule (what a block with VDDH rows relies on: the rest of a VDDH row
    under a placement blockage stays empty): the up-shifter's own row may end at either cell edge, and both
    rows may end together at the cell edge; only the row sharing VDD must not end beside an island while the
    up-shifter's row goes on (test_row_ends_fail_only_beside_the_island)."""
    from lodechain.cells import generate
    c = cells[name]
    w, e = c.width, FILL * generate("lode_inv_1").width
    cases = {"own row ends right": (FILL, 0, -e, w + e), "own row ends left": (0, FILL, -e, w + e),
             "own row is the cell alone": (0, 0, -e, w + e), "both rows end at the right edge": (FILL, 0, -e, w),
             "both rows end at the left edge": (0, FILL, 0.0, w + e)}
    bad = {k: n for k, a in cases.items() if (n := nbl_model_problems(own_row_rows(c, *a, my)))}
    assert bad == {}


def vddh_row() -> Cell:
    """A VDDH row as blocks/ makes it (R0): lode_lsup_1 and lode_lsup_2 side by side from the row start, the
    rest of the row empty but for a lode_tap 20 sites on; the row above (MX, sharing VDD) full of lode_fill_1,
    both rows over the same span."""
    from lodechain.cells import generate
    from lodechain.checks.arrays import _place
    u1, u2, tap, fill = (generate(n) for n in ("lode_lsup_1", "lode_lsup_2", "lode_tap", "lode_fill_1"))
    top = Cell("ls_vddh_row")
    _place(top, u1, 0.0, 0.0, False, False)
    _place(top, u2, u1.width, 0.0, False, False)
    xt = u1.width + u2.width + 20 * SITE_W
    _place(top, tap, xt, 0.0, False, False)
    end = xt + tap.width + 20 * SITE_W
    x = 0.0
    while x < end - 1e-9:
        _place(top, fill, x, ROW_H, False, True)
        x += fill.width
    return top


def test_vddh_row_model_is_clean():
    assert nbl_model_problems(vddh_row()) == 0


RAGGED_K = 36   # sites: a neighbouring row ending here, 1.44 um right of lode_lsup_1, fails (model and kit DRC)


# ---------------------------------------------------------------- the kit DRC runs: one good, one damaged
# Everything is checked in two layouts, run in parallel (the deck's extra rules run single threaded):
#   good:    the five cells alone; two full rows with up-shifters stacked (STACK_K);
#            a VDDH row as blocks/ makes it (vddh_row)
#   damaged: lode_lsup_1 drawn with pSD.i1 = 0.20 um; the stacked rows with the old island; a neighbouring
#            row ending RAGGED_K sites from lode_lsup_1's origin (breaks the placement rule: NBL.a)
# Errors are attributed to a part by the position of their first point.
GAP = 20.0     # um between the parts of a layout (beyond any spacing rule)


def psd_damaged_lsup():
    """lode_lsup_1 generated from a rule table whose pSD.i1 is 0.20 um: its HV PMOS pSD ends 0.20 um past
    the gates (the kit's pSD.i1 wants 0.40 um)."""
    keep = S.rule
    S.rule = lambda n: 0.20 if n == "pSD_i1" else keep(n)
    try:
        c = lsup(1)
    finally:
        S.rule = keep
    c.gds_cell.name = "lode_lsup_1_psd_damaged"     # beside other lode_lsup_1 versions in one GDS
    return c


def place_parts(name: str, parts: dict) -> tuple[Cell, dict]:
    """Parts (name -> (Cell, width, height)) side by side along x, GAP apart; returns the layout and each
    part's box."""
    top, boxes, x = Cell(name), {}, 0.0
    for pname, (c, w, h, ox, oy) in parts.items():
        top.add_ref(c, x - ox, -oy)
        boxes[pname] = Box(x, 0, x + w, h)
        x += w + GAP
    return top, boxes


def bbox_of(c: Cell) -> tuple[float, float, float, float]:
    (x0, y0), (x1, y1) = c.gds_cell.bounding_box()
    return x0, y0, x1 - x0, y1 - y0


def part(c: Cell):
    x0, y0, w, h = bbox_of(c)
    return c, w, h, x0, y0


def lyrdb_items(run_dir) -> list[tuple[str, str, str]]:
    """(rule, cell the marker is reported in, value text) of every marker of a kit DRC run."""
    import xml.etree.ElementTree as ET
    dbs = complete_dbs(run_dir)
    return [((it.findtext("category") or "?").strip("'"), (it.findtext("cell") or "").strip(),
             it.findtext("values/value") or "") for db in dbs for it in ET.parse(db).getroot().iter("item")]


def attribute(items, boxes, tops: dict) -> dict:
    """Markers per part: by the cell the deck reports them in when that is a part's own top cell (its
    coordinates are then local), else by the position of their first point in the layout."""
    out = {}
    for rule_name, cell, v in items:
        where = tops.get(cell)
        if where is None:
            m = re.search(r"\(?(-?[\d.]+),(-?[\d.]+)", v)
            x = float(m.group(1)) if m else math.nan
            where = next((n for n, b in boxes.items() if b.x0 - GAP / 2 <= x <= b.x1 + GAP / 2), "?")
        out.setdefault(where, {}).setdefault(rule_name, 0)
        out[where][rule_name] += 1
    return out


@pytest.fixture(scope="module")
def drc_runs(cells):
    # every cell beside each level shifter: the level-shifter array of tests/test_foundation_drc.py
    # (test_level_shifters_abut_every_cell_drc_clean) places all registered cells, a superset of a pool here
    good = {n: part(c) for n, c in cells.items()}
    up = cells["lode_lsup_1"]
    good["stacked"] = part(stacked_rows(up, up, STACK_K))
    good["vddh_row"] = part(vddh_row())
    old = old_island_lsup()
    bad = {"psd": part(psd_damaged_lsup()), "stacked_old": part(stacked_rows(old, old, STACK_K)),
           "ragged": part(row_end_rows(up, RAGGED_K, True))}
    g_top, g_boxes = place_parts("ls_good", good)
    b_top, b_boxes = place_parts("ls_damaged", bad)
    g = write_gds(OUT / "drc" / "ls_good.gds", g_top)
    b = write_gds(OUT / "drc" / "ls_damaged.gds", b_top)
    rg, rb = parallel(lambda a: run_drc(*a), [(g, OUT / "drc" / "good"), (b, OUT / "drc" / "damaged")])
    tops = {p[0].gds_cell.name: n for d in (good, bad) for n, p in d.items()}
    return dict(good=attribute(lyrdb_items(rg.run_dir), g_boxes, tops),
                bad=attribute(lyrdb_items(rb.run_dir), b_boxes, tops))


def test_ls_cells_are_drc_clean(drc_runs):
    bad = {n: e for n, e in drc_runs["good"].items() if n in LS}
    assert not bad, f"kit DRC errors: {bad}; see {OUT / 'drc' / 'good'}"


def test_kit_drc_of_stacked_rows(drc_runs):
    assert "stacked" not in drc_runs["good"], drc_runs["good"].get("stacked")
    assert "?" not in drc_runs["good"], drc_runs["good"].get("?")


def test_kit_drc_of_a_vddh_row_as_the_block_makes_it(drc_runs):
    assert "vddh_row" not in drc_runs["good"], drc_runs["good"].get("vddh_row")


def test_drc_catches_the_hv_pmos_psd_enclosure_cut(drc_runs):
    assert drc_runs["bad"].get("psd", {}).get("pSD.i1", 0) > 0, drc_runs["bad"]


def test_kit_drc_catches_the_old_island_in_stacked_rows(drc_runs):
    assert drc_runs["bad"].get("stacked_old", {}).get("NBL.b", 0) > 0, drc_runs["bad"]


def test_kit_drc_catches_a_row_ending_beside_the_island(drc_runs):
    assert drc_runs["bad"].get("ragged", {}).get("NBL.a", 0) > 0, drc_runs["bad"]
