"""Kit DRC (run_drc.py --no_density, default rules + extra rules) on every cell alone and on the
abutment array, and a damaged copy that the DRC must catch."""
from __future__ import annotations

from pathlib import Path

import pytest

from lodechain.checks.arrays import abutment_array, locate, lone_array
from lodechain.checks.kit import run_drc
from lodechain.geometry import write_gds

from conftest import BUILD, parallel


def core_cells(cells):
    """The 1.2 V cells (no ThickGateOx). The 3.3 V level shifters keep their own HV well and oxide and
    do not yet abut other cells cleanly (TGO.e between neighbours: issue 7 stays open on this), so the
    abutment array holds the core cells; every cell, 3.3 V ones included, is still checked alone."""
    return {n: c for n, c in cells.items() if not any(lay == "ThickGateOx" for lay, _ in c.shapes)}


@pytest.fixture(scope="module")
def drc_runs(cells):
    """Both arrays checked in parallel (the extra-rule deck is single threaded)."""
    lone, places = lone_array(cells)
    abut, n = abutment_array(core_cells(cells))
    g_lone = write_gds(BUILD / "drc" / "lone_array.gds", lone)
    g_abut = write_gds(BUILD / "drc" / "abut_array.gds", abut)
    r_lone, r_abut = parallel(lambda a: run_drc(*a), [(g_lone, BUILD / "drc" / "lone"),
                                                         (g_abut, BUILD / "drc" / "abut")])
    return r_lone, places, r_abut, n


def test_every_cell_alone_is_drc_clean(drc_runs):
    r, places, _, _ = drc_runs
    where = sorted({(locate(v, places), rule) for rule, v in r.items})
    assert r.clean, f"kit DRC errors (cell, rule): {where}; see {r.run_dir}"


def test_abutment_array_is_drc_clean(drc_runs, cells):
    _, _, r, n = drc_runs
    core = core_cells(cells)
    assert len(core) >= len(cells) - 4, "only the four HV level shifters may be left out"
    assert n >= 4 * len(core) ** 2   # every ordered pair in every R0/MY combination, twice (R0 and MX rows)
    assert r.clean, f"kit DRC errors in the abutment array: {dict(r.errors)}; see {r.run_dir}"


def test_drc_catches_a_spacing_below_its_rule(monkeypatch):
    """Generate lode_inv_1 from a rule table whose Cnt.f (Cont on Activ to GatPoly) is cut by 30 nm:
    the contacts then sit 0.08 um from the gate and the kit DRC must report Cnt.f."""
    import lodechain.rules as rules
    import lodechain.template as template
    from lodechain.cells import generate
    table = dict(rules._rule_table())
    table["Cnt_f"] = round(table["Cnt_f"] - 0.03, 3)
    monkeypatch.setattr(rules, "_rule_table", lambda: table)
    template.template.cache_clear()
    try:
        g = write_gds(BUILD / "drc" / "damaged_cnt_f.gds", generate("lode_inv_1"))
    finally:
        template.template.cache_clear()
    r = run_drc(g, BUILD / "drc" / "damaged_cnt_f")
    assert r.errors.get("Cnt.f", 0) > 0, f"Cnt.f not caught: {dict(r.errors)}"
