"""Kit DRC (run_drc.py --no_density, default rules + extra rules) on every cell alone, on the abutment
array of the 1.2 V cells and on the level-shifter array (every cell beside each level-shifter / isolation
cell), and damaged copies that the DRC and the array's pair check must catch."""
from __future__ import annotations

from pathlib import Path

import pytest

from lodechain.checks.arrays import (abutment_array, euler_tokens, locate, lone_array, ls_abutment_array,
                                     missing_core_pairs, missing_pairs)
from lodechain.checks.kit import run_drc
from lodechain.geometry import write_gds

from conftest import BUILD, parallel


LS_CELLS = ["lode_lsdn_1", "lode_lsdn_2", "lode_lsup_1", "lode_lsup_2"]   # issue 7: the 3.3 V (ThickGateOx) cells


def core_cells(cells):
    """The 1.2 V cells (no ThickGateOx; lode_iso is one of them): the abutment array with ragged row ends.
    The 3.3 V level shifters (LS_CELLS) meet every cell, lode_iso included, in the level-shifter array
    instead, whose rows are filled to one span: a row sharing
    its VDD rail with an up-shifter must not end beside the up-shifter's island (generated nBuLay, NBL.a;
    docs/template.md "Placement rule", measured in tests/test_ls_layout.py)."""
    return {n: c for n, c in cells.items() if not any(lay == "ThickGateOx" for lay, _ in c.shapes)}


@pytest.fixture(scope="module")
def drc_runs(cells):
    """The three arrays checked in parallel (the extra-rule deck is single threaded)."""
    lone, places = lone_array(cells)
    abut, n, walk = abutment_array(core_cells(cells))
    ls, n_ls, pairs = ls_abutment_array(cells, LS_CELLS, cells["lode_fill_1"])
    g_lone = write_gds(BUILD / "drc" / "lone_array.gds", lone)
    g_abut = write_gds(BUILD / "drc" / "abut_array.gds", abut)
    g_ls = write_gds(BUILD / "drc" / "ls_abut_array.gds", ls)
    r_lone, r_abut, r_ls = parallel(lambda a: run_drc(*a), [(g_lone, BUILD / "drc" / "lone"),
                                                             (g_abut, BUILD / "drc" / "abut"),
                                                             (g_ls, BUILD / "drc" / "ls_abut")])
    return (r_lone, places, r_abut, (n, missing_core_pairs(walk, list(core_cells(cells)))), r_ls,
            missing_pairs(pairs, list(cells), LS_CELLS))


def test_every_cell_alone_is_drc_clean(drc_runs):
    r, places = drc_runs[:2]
    where = sorted({(locate(v, places), rule) for rule, v in r.items})
    assert r.clean, f"kit DRC errors (cell, rule): {where}; see {r.run_dir}"


def test_abutment_array_is_drc_clean(drc_runs, cells):
    r, (n, missing) = drc_runs[2:4]
    core = core_cells(cells)
    assert len(core) >= len(cells) - 4, "only the four HV level shifters may be left out"
    # one junction of every mirror class (checks.arrays module doc): 2 N^2 + N arcs
    assert missing == [] and n > 2 * len(core) ** 2, (n, missing[:5])
    assert r.clean, f"kit DRC errors in the abutment array: {dict(r.errors)}; see {r.run_dir}"


def test_level_shifters_abut_every_cell_drc_clean(drc_runs, cells):
    """Every cell (R0 | MY) on both sides of each level shifter (R0 | MY), in R0 and MX rows (shared rails),
    rows filled with lode_fill_1 to one span. lode_iso (no ThickGateOx) meets the 1.2 V cells in the
    abutment array and the level shifters here."""
    r, missing = drc_runs[4:6]
    assert set(LS_CELLS) <= set(cells)
    assert sorted(LS_CELLS) == sorted(set(cells) - set(core_cells(cells))), "every ThickGateOx cell is a centre"
    assert "lode_iso" in core_cells(cells)
    assert missing == [], f"neighbour pairs not placed: {missing[:5]}"
    assert r.clean, f"kit DRC errors in the level-shifter array: {dict(r.errors)}; see {r.run_dir}"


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


def test_pair_check_catches_a_missing_neighbour(cells):
    """The level-shifter array's pair bookkeeping: a walk with one neighbour token dropped leaves pairs out."""
    from lodechain.checks.arrays import filled_rows_array, star_tokens, wrap_rows
    walk = star_tokens(list(cells), LS_CELLS)
    walk.remove(("lode_inv_1", True))      # its first place: beside lode_lsdn_1 (R0) only
    _, _, pairs = filled_rows_array(wrap_rows(walk, cells), cells, cells["lode_fill_1"], "damaged_ls_array")
    assert missing_pairs(pairs, list(cells), LS_CELLS)


def test_core_pair_check_catches_a_missing_junction(cells):
    """The abutment walk's bookkeeping: a walk cut short (its last arc dropped) leaves a junction class out,
    and so does a walk of R0 tokens only (no R0|MY or MY|R0 junction)."""
    names = sorted(core_cells(cells))
    walk = euler_tokens(names)
    assert missing_core_pairs(walk, names) == []
    assert missing_core_pairs(walk[:-1], names)
    assert missing_core_pairs([(n, False) for n in names] * len(names), names)


def test_a_run_missing_a_deck_is_not_read_as_clean(tmp_path):
    """Damaged copy of a finished run: only the main deck's report (sg13g2_maximal crashed or was stopped, as
    seen once in CI where a level-shifter damaged copy lost its maximal-deck markers). It must raise, not count."""
    from lodechain.checks.kit import complete_dbs
    empty = '<?xml version="1.0" encoding="utf-8"?><report-database><items/></report-database>'
    (tmp_path / "x_x_main.lyrdb").write_text(empty)
    with pytest.raises(RuntimeError, match="did not finish both decks"):
        complete_dbs(tmp_path)
    (tmp_path / "x_x_full.lyrdb").write_text(empty)
    assert [p.name for p in complete_dbs(tmp_path)] == ["x_x_full.lyrdb"]
