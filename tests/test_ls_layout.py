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
from lodechain.checks.kit import run_drc, run_lvs
from lodechain.geometry import Box, Cell, write_gds
from lodechain.rules import rule
from lodechain.template import ROW_H, SITE_W, template

from conftest import BUILD, ROOT, parallel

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
    res = parallel(lambda n: (n, run_lvs(gds[n], ROOT / "cdl" / f"{n}.cdl", OUT / "lvs" / n).match), LS)
    assert all(ok for _, ok in res), f"LVS mismatch: {[n for n, ok in res if not ok]}; see {OUT / 'lvs'}"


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
def filled_abutment_array(pool: dict, pad) -> tuple[Cell, int]:
    """The foundation's abutment walk (every ordered pair of (cell, R0 | MY), rows alternating N / MX,
    walked twice with the row parity swapped), with every row padded by `pad` cells to one common span, so
    no row ends under or over a cell of the next row (3.3 V cells need that, docs/template.md)."""
    from lodechain.checks.arrays import ROW_LEN, _place, euler_tokens
    walk = euler_tokens(sorted(pool))
    rows, length = [[]], 0.0
    for tok in walk:
        rows[-1].append(tok)
        length += pool[tok[0]].width
        if length > ROW_LEN:
            rows.append([tok])
            length = pool[tok[0]].width
    span = max(sum(pool[c].width for c, _ in r) for r in rows)
    top, n = Cell("ls_abut"), 0
    npad = 6
    for parity in (0, 1):
        for i, row in enumerate(rows):
            r = (len(rows) + 1) * parity + i
            flip = (i + parity) % 2 == 1
            x = -npad * pad.width
            for _ in range(npad):
                _place(top, pad, x, r * ROW_H, False, flip)
                x += pad.width
            for cname, my in row:
                _place(top, pool[cname], x, r * ROW_H, my, flip)
                x += pool[cname].width
                n += 1
            while x < span + npad * pad.width - 1e-9:
                _place(top, pad, x, r * ROW_H, False, flip)
                x += pad.width
    return top, n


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


# ---------------------------------------------------------------- the kit DRC runs: one good, one damaged
# Everything is checked in two layouts, run in parallel (the deck's extra rules run single threaded):
#   good:    the five cells alone; the abutment array; two full rows with up-shifters stacked (STACK_K)
#   damaged: lode_lsup_1 drawn with pSD.i1 = 0.20 um; the stacked rows with the old island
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


def attribute(items, boxes) -> dict:
    out = {}
    for rule_name, v in items:
        m = re.search(r"\(?(-?[\d.]+),(-?[\d.]+)", v)
        x, y = (float(m.group(1)), float(m.group(2))) if m else (math.nan, math.nan)
        where = next((n for n, b in boxes.items() if b.x0 - GAP / 2 <= x <= b.x1 + GAP / 2), "?")
        out.setdefault(where, {}).setdefault(rule_name, 0)
        out[where][rule_name] += 1
    return out


@pytest.fixture(scope="module")
def drc_runs(cells):
    from lodechain.cells import generate
    good = {n: part(c) for n, c in cells.items()}
    pool = dict(cells)
    pool.update({n: generate(n) for n in ("lode_inv_1", "lode_tap")})
    arr, n = filled_abutment_array(pool, generate("lode_fill_1"))
    good["abutment"] = part(arr)
    up = cells["lode_lsup_1"]
    good["stacked"] = part(stacked_rows(up, up, STACK_K))
    old = old_island_lsup()
    bad = {"psd": part(psd_damaged_lsup()), "stacked_old": part(stacked_rows(old, old, STACK_K))}
    g_top, g_boxes = place_parts("ls_good", good)
    b_top, b_boxes = place_parts("ls_damaged", bad)
    g = write_gds(OUT / "drc" / "ls_good.gds", g_top)
    b = write_gds(OUT / "drc" / "ls_damaged.gds", b_top)
    rg, rb = parallel(lambda a: run_drc(*a), [(g, OUT / "drc" / "good"), (b, OUT / "drc" / "damaged")])
    return dict(good=attribute(rg.items, g_boxes), bad=attribute(rb.items, b_boxes), n_abut=n, pool=len(pool))


def test_ls_cells_are_drc_clean(drc_runs):
    bad = {n: e for n, e in drc_runs["good"].items() if n in LS}
    assert not bad, f"kit DRC errors: {bad}; see {OUT / 'drc' / 'good'}"


def test_ls_cells_abut_every_cell_drc_clean(drc_runs):
    """Every ordered pair of the five cells and two core cells, R0/MY, in rows N and MX (shared rails),
    rows padded with fillers (filled_abutment_array)."""
    assert drc_runs["n_abut"] >= 4 * drc_runs["pool"] ** 2
    assert "abutment" not in drc_runs["good"], drc_runs["good"].get("abutment")


def test_kit_drc_of_stacked_rows(drc_runs):
    assert "stacked" not in drc_runs["good"], drc_runs["good"].get("stacked")
    assert "?" not in drc_runs["good"], drc_runs["good"].get("?")


def test_drc_catches_the_hv_pmos_psd_enclosure_cut(drc_runs):
    assert drc_runs["bad"].get("psd", {}).get("pSD.i1", 0) > 0, drc_runs["bad"]


def test_kit_drc_catches_the_old_island_in_stacked_rows(drc_runs):
    assert drc_runs["bad"].get("stacked_old", {}).get("NBL.b", 0) > 0, drc_runs["bad"]
