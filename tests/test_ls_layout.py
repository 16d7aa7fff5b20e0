"""Level shifters and isolation cell (issue 7): kit DRC and LVS of the five cells, the 3.3 V template
(VDDH only on the Metal3 strap), and damaged copies the checks must catch."""
from __future__ import annotations

import pytest

from lodechain.cells.shifters import hv_levels, lsup
from lodechain.checks import damage
from lodechain.checks.kit import run_drc, run_lvs
from lodechain.geometry import Box

from conftest import BUILD, ROOT, parallel

LS = ["lode_lsup_1", "lode_lsup_2", "lode_lsdn_1", "lode_lsdn_2", "lode_iso"]
OUT = BUILD / "ls"


@pytest.fixture(scope="module")
def drc(gds):
    return dict(parallel(lambda n: (n, run_drc(gds[n], OUT / "drc" / n)), LS))


def test_ls_cells_are_drc_clean(drc):
    bad = {n: dict(r.errors) for n, r in drc.items() if not r.clean}
    assert not bad, f"kit DRC errors: {bad}; see {OUT / 'drc'}"


def test_ls_cells_match_their_cdl(gds):
    res = parallel(lambda n: (n, run_lvs(gds[n], ROOT / "cdl" / f"{n}.cdl", OUT / "lvs" / n).match), LS)
    assert all(ok for _, ok in res), f"LVS mismatch: {[n for n, ok in res if not ok]}; see {OUT / 'lvs'}"


def test_drc_catches_the_vddh_nwell_too_close_to_the_core_nwell(gds, cells):
    """Stretch lode_lsup_1's VDDH NWell 1 um to the right: 0.8 um from the core NWell at the edge (NW.b1)."""
    nw = cells["lode_lsup_1"].marks["hv_nwell"]
    bad = OUT / "damaged" / "lsup1_nwell.gds"
    bad.parent.mkdir(parents=True, exist_ok=True)
    damage.add_rect(gds["lode_lsup_1"], bad, "lode_lsup_1", "NWell", Box(nw.x1 - 0.1, nw.y0, nw.x1 + 1.0, nw.y1))
    r = run_drc(bad, OUT / "damaged" / "drc_nwell")
    assert r.errors.get("NW.b1", 0) > 0, f"NW.b1 not caught: {dict(r.errors)}"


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
