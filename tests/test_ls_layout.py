"""Level shifters and isolation cell (issue 7): kit DRC and LVS of the five cells, the 3.3 V template
(VDDH NWell NW.b1 from every core NWell, VDDH only on the Metal3 strap), and damaged copies the checks
must catch."""
from __future__ import annotations

import pytest

from lodechain.cells.shifters import hv_levels, hv_well_problems, lsup
from lodechain.checks import damage
from lodechain.checks.kit import run_drc, run_lvs
from lodechain.geometry import Box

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


@pytest.fixture(scope="module")
def drc(gds):
    return dict(parallel(lambda n: (n, run_drc(gds[n], OUT / "drc" / n)), LS))


def test_ls_cells_are_drc_clean(drc):
    bad = {n: dict(r.errors) for n, r in drc.items() if not r.clean}
    assert not bad, f"kit DRC errors: {bad}; see {OUT / 'drc'}"


def test_ls_cells_match_their_cdl(gds):
    res = parallel(lambda n: (n, run_lvs(gds[n], ROOT / "cdl" / f"{n}.cdl", OUT / "lvs" / n).match), LS)
    assert all(ok for _, ok in res), f"LVS mismatch: {[n for n, ok in res if not ok]}; see {OUT / 'lvs'}"


def test_drc_catches_the_hv_pmos_psd_enclosure_cut(gds, cells):
    """lode_lsup_1 with the HV PMOS pSD pulled in to 0.20 um beyond the gates (pSD.i1 wants 0.40 um)."""
    m = cells["lode_lsup_1"].marks
    p, g = m["hv_psd"], m["hv_pmos"]
    tmp, bad = OUT / "damaged" / "lsup1_psd_tmp.gds", OUT / "damaged" / "lsup1_psd.gds"
    tmp.parent.mkdir(parents=True, exist_ok=True)
    assert damage.remove_shapes(gds["lode_lsup_1"], tmp, "lode_lsup_1", "pSD", p.grow(0.01)) == 1
    damage.add_rect(tmp, bad, "lode_lsup_1", "pSD", Box(p.x0, g.y0 - 0.20, p.x1, g.y1 + 0.20))
    r = run_drc(bad, OUT / "damaged" / "drc_psd")
    assert r.errors.get("pSD.i1", 0) > 0, f"pSD.i1 not caught: {dict(r.errors)}"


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
