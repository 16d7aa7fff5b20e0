"""Kit LVS (run_lvs.py, outcome read from the log) of every cell against its hand-written CDL,
Magic supply check of device-less cells, and damaged copies each check must catch."""
from __future__ import annotations

from pathlib import Path

import pytest

from lodechain.extract import kit_lvs
from lodechain.checks import damage
from lodechain.checks.connectivity import cdl_ports, magic_ports
from lodechain.checks.kit import run_lvs
from lodechain.geometry import Box
from lodechain.rules import rule
from lodechain.template import ROW_H

from conftest import BUILD, PEX, ROOT, parallel

CDL = ROOT / "cdl"


def has_devices(name: str) -> bool:
    return any(l.strip()[:1].upper() in "MX" for l in (CDL / f"{name}.cdl").read_text().splitlines()
               if l.strip() and not l.startswith(("*", ".")))


def test_every_cell_has_a_cdl(cells):
    missing = [n for n in cells if not (CDL / f"{n}.cdl").exists()]
    assert not missing, f"cells without a hand-written CDL: {missing}"


def test_every_cell_matches_its_cdl(gds):
    names = [n for n in gds if (CDL / f"{n}.cdl").exists() and has_devices(n)]
    res = parallel(lambda n: (n, kit_lvs(gds[n], n, PEX)), names)     # shared with the extraction
    bad = [f"{n} (see {r.run_dir}/run.log)" for n, r in res if not r.match]
    assert not bad, f"LVS mismatch: {bad}"


def test_device_less_cells_have_unshorted_supplies(gds):
    names = [n for n in gds if (CDL / f"{n}.cdl").exists() and not has_devices(n)]
    assert names, "expected tap and fill cells"
    for n in names:
        assert magic_ports(gds[n], n, BUILD / "magic" / n) == cdl_ports(CDL / f"{n}.cdl", n), n


def test_supply_check_catches_a_short(gds):
    """fill_2 with a Metal1 bar from VSS to VDD: Magic sees one supply net."""
    bad = BUILD / "damaged" / "fill_short.gds"
    bad.parent.mkdir(parents=True, exist_ok=True)
    damage.add_rect(gds["lode_fill_2"], bad, "lode_fill_2", "Metal1", Box(0.4, 0, 0.56, ROW_H))
    assert magic_ports(bad, "lode_fill_2", BUILD / "magic" / "damaged_short") != ["VDD", "VSS"]


def _bar_contact(cell):
    """The NMOS gate-bar contact of lode_inv_1: the Cont above the NMOS Activ."""
    from lodechain.template import template
    t = template()
    return Box(0, t.n_bot + 0.74, cell.width, t.ptap_mid_bot)


def test_lvs_catches_the_only_contact_of_a_node_removed(gds, cells):
    bad = BUILD / "damaged" / "inv1_no_gate_contact.gds"
    bad.parent.mkdir(parents=True, exist_ok=True)
    n = damage.remove_shapes(gds["lode_inv_1"], bad, "lode_inv_1", "Cont", _bar_contact(cells["lode_inv_1"]))
    assert n == 1
    assert not run_lvs(bad, CDL / "lode_inv_1.cdl", BUILD / "lvs" / "damaged_contact").match


def test_lvs_catches_an_inner_node_cut(gds, cells):
    """Cut net1 of lode_buf_1: remove the Metal1 strap between its two stages."""
    from lodechain.cells.stage import STRAP_TRACK
    from lodechain.template import m1_track_y
    y = m1_track_y(STRAP_TRACK)
    bad = BUILD / "damaged" / "buf1_cut.gds"
    bad.parent.mkdir(parents=True, exist_ok=True)
    n = damage.remove_shapes(gds["lode_buf_1"], bad, "lode_buf_1", "Metal1",
                             Box(0, y - rule("M1_a"), cells["lode_buf_1"].width, y + rule("M1_a")))
    assert n == 1
    assert not run_lvs(bad, CDL / "lode_buf_1.cdl", BUILD / "lvs" / "damaged_cut").match


def test_lvs_catches_swapped_pins_of_an_asymmetric_cell(gds):
    bad = BUILD / "damaged" / "buf1_swapped.gds"
    bad.parent.mkdir(parents=True, exist_ok=True)
    damage.swap_labels(gds["lode_buf_1"], bad, "lode_buf_1", "A", "X")
    assert not run_lvs(bad, CDL / "lode_buf_1.cdl", BUILD / "lvs" / "damaged_swap").match
