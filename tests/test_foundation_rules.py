"""The rule table, the template and the generator's handling of bad input."""
from __future__ import annotations

import json
import os
import subprocess
import sys

import pytest

from lodechain.rules import KitError, RuleError, kit_file, layer, rule, snap, RULE_JSON
from lodechain.template import ROW_H, SITE_W, TRACKS_PER_ROW, TRACK_PITCH_Y, template

from conftest import ROOT


def test_rules_are_the_kits():
    table = json.loads(kit_file(RULE_JSON).read_text())["drc_rules"]
    for name in ("Act_a", "Act_b", "Gat_a", "Cnt_a", "Cnt_b", "M1_a", "M1_b", "NW_e", "pSD_c1"):
        assert rule(name) == table[name]
    with pytest.raises(KeyError, match="Cnt_zz"):
        rule("Cnt_zz")


def test_layers_from_lyp():
    assert layer("Activ") == (1, 0) and layer("GatPoly") == (5, 0) and layer("Metal1.pin") == (8, 2)
    assert layer("Metal1.text") == (8, 25) and layer("pSD") == (14, 0) and layer("NWell") == (31, 0)


def test_snap_is_on_grid():
    assert snap(0.1234) == 0.125 and snap(0.1234, "down") == 0.12 and snap(0.1201, "up") == 0.125


def test_template_row():
    assert ROW_H == pytest.approx(6.30) and TRACKS_PER_ROW * TRACK_PITCH_Y == pytest.approx(6.30)
    assert SITE_W == 0.48
    t = template()
    assert t.n_bot < t.n_top < t.ptap_mid_bot < t.nwell_bot < t.ntap_mid_bot < t.p_bot < t.p_top < ROW_H
    assert t.wn_max >= 0.74 and t.wp_max >= 1.12


def _build(args, env=None):
    return subprocess.run([sys.executable, "-m", "lodechain.build", *args], cwd=ROOT, capture_output=True,
                          text=True, env=env)


def test_unknown_cell_is_named(tmp_path):
    r = _build([str(tmp_path), "lode_nand9_1"])
    assert r.returncode == 2 and "unknown cell 'lode_nand9_1'" in r.stderr
    assert not list(tmp_path.glob("*.gds"))


def test_missing_kit_is_named(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nowhere"))
    r = _build([str(tmp_path), "lode_inv_1"], env)
    assert r.returncode == 2 and "kit not found" in r.stderr
    assert not list(tmp_path.glob("*.gds"))


def test_width_below_rule_names_the_rule():
    from lodechain.geometry import Cell
    from lodechain.primitives import mos
    with pytest.raises(RuleError, match=r"Act\.a"):
        mos(Cell("x"), "sg13_lv_nmos", 0.5, 0.5, 0.10)
    with pytest.raises(RuleError, match=r"Cnt\.c"):
        mos(Cell("x"), "sg13_lv_nmos", 0.5, 0.5, 0.20)
    with pytest.raises(RuleError, match=r"Gat\.a1"):
        mos(Cell("x"), "sg13_lv_nmos", 0.5, 0.5, 0.74, l=0.12)
    with pytest.raises(RuleError, match=r"Gat\.a3"):
        mos(Cell("x"), "sg13_hv_nmos", 0.5, 0.5, 0.74, l=0.40)
    # a made-up name (no real device of another kit): the error must name it and list the kit's devices
    with pytest.raises(ValueError, match=r"unknown device 'nokit_nmos'; the kit's devices are .*sg13_lv_nmos"):
        mos(Cell("x"), "nokit_nmos", 0.5, 0.5, 0.74)


def test_finger_wider_than_band_is_refused():
    from lodechain.cells.stage import inverter_stage
    from lodechain.cells.frame import frame
    with pytest.raises(RuleError, match="template bands"):
        inverter_stage(frame("x", 8), 0.57, template().wn_max + 0.1, 1.0, 1)


def test_missing_tools_are_named(monkeypatch, tmp_path):
    from lodechain.checks import connectivity, kit
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "no-python"))
    with pytest.raises(KitError, match="no-python"):
        kit.kit_python()
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitError, match="magic is not on PATH"):
        connectivity.magic_ports(tmp_path / "x.gds", "x", tmp_path)


def rail_band_intruders(cells) -> list:
    """(cell, layer, box) of Metal2/Metal3 closer to a row edge than the power grid's rail via pads allow."""
    from lodechain.template import ROW_H, rail_via_keep
    k = rail_via_keep()
    return [(n, lay, b) for n, c in cells.items() for lay, b in c.shapes
            if lay in ("Metal2", "Metal3") and (b.y0 < k - 1e-9 or b.y1 > ROW_H - k + 1e-9)]


def test_cells_keep_metal2_metal3_clear_of_the_rail_vias(cells):
    """The block's PDN drops Via1..Via3 arrays on the rails at any x (kit DRC M2.b was found in the routed
    block with the up-shifter's VDDH landing at 0.27 um from the rail): no cell may draw Metal2/3 there."""
    assert rail_band_intruders(cells) == []
    # damaged: a Metal2 landing reaching 0.27 um from the rail, as the old up-shifter's
    from lodechain.cells import generate
    from lodechain.geometry import Box
    bad = generate("lode_inv_1")
    bad.shapes.append(("Metal2", Box(1.0, 0.27, 1.2, 0.99)))
    assert rail_band_intruders({"lode_inv_1": bad})


ANNEALED = ("lode_xor2_1", "lode_lctnut")    # placed by the seeded annealer (cells/complex/place.py anneal)


def test_annealed_cells_are_identical_in_two_runs(tmp_path):
    """Fixed seeds (issue 11): two builds in separate processes, with different str-hash seeds (so set and
    dict orders differ), give the same GDS content (dates zeroed) for cells the annealer places. Damaged
    copy: the same cell with another annealer seed differs, so the comparison sees a seed change."""
    from lodechain.cells.complex import from_cdl
    from lodechain.extract import gds_content
    from lodechain.geometry import write_gds
    runs = [subprocess.Popen([sys.executable, "-m", "lodechain.build", str(tmp_path / h), *ANNEALED], cwd=ROOT,
                             env=dict(os.environ, PYTHONHASHSEED=h), stdout=subprocess.PIPE, stderr=subprocess.PIPE)
            for h in ("1", "2")]
    assert all(r.wait() == 0 for r in runs), [r.stderr.read().decode() for r in runs]
    for c in ANNEALED:
        a, b = (gds_content((tmp_path / h / f"{c}.gds").read_bytes()) for h in ("1", "2"))
        assert a == b, f"{c}: two builds differ"
    other = write_gds(tmp_path / "seed3" / "lode_xor2_1.gds", from_cdl("lode_xor2_1", None, 3))
    assert gds_content(other.read_bytes()) != gds_content((tmp_path / "1" / "lode_xor2_1.gds").read_bytes())
