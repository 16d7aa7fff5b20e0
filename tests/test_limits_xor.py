"""Issue 12, the XOR check against the kit cells at its limit (lodechain/checks/xor.py). The exact check
(equal_pairs: all of Activ, GatPoly and Metal1 XOR to nothing) cannot see a kit cell with one shape moved by one
grid step (GRID = 5 nm): the XOR is then two 5 nm slivers, not nothing. near_pairs (similarity = common over
combined drawn area of the three layers, at or above NEAR = 0.5) sees it. Pairs:
- sg13g2_inv_1, read from the kit GDS at run time (never committed), renamed lode_inv_1, one shape of Activ,
  GatPoly or Metal1 moved one grid step along +x, -x, +y or -y: equal_pairs misses it, near_pairs finds it;
  its twin, our own lode_inv_1, is near no kit cell (and every cell of ours: tests/test_foundation_xor.py);
- the NEAR threshold itself: two Metal1 regions of similarity 0.505 (one 5 nm step above 0.5 on a 1 um square)
  are near, 0.495 are not."""
from __future__ import annotations

import klayout.db as kdb
import pytest

from lodechain.checks.xor import KIT_GDS, NEAR, XOR_LAYERS, equal_pairs, near_pairs, similarity
from lodechain.geometry import write_gds
from lodechain.rules import GRID, kit_file, layer

from conftest import BUILD

KIT_CELL = "sg13g2_inv_1"
MOVES = {"+x": (GRID, 0), "-x": (-GRID, 0), "+y": (0, GRID), "-y": (0, -GRID)}


def kit_inv_moved(lay: str, move: tuple[float, float]):
    """The kit's inv_1 alone, renamed lode_inv_1, with the largest shape of `lay` moved by `move` (um)."""
    ly = kdb.Layout()
    ly.read(str(kit_file(KIT_GDS)))
    keep = ly.cell(KIT_CELL)
    for c in list(ly.each_cell()):
        if c.cell_index() != keep.cell_index():
            ly.delete_cell(c.cell_index())
    shapes = keep.shapes(ly.find_layer(*layer(lay)))
    s = max(shapes.each(), key=lambda s: s.dbbox().area())
    s.transform(kdb.DTrans(*move))
    keep.name = "lode_inv_1"
    name = f"kit_inv_1_{lay}_{'xy'[move[0] == 0]}{'+' if sum(move) > 0 else '-'}"
    dst = BUILD / "damaged" / name / "lode_inv_1.gds"
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return dst


@pytest.mark.parametrize("move", list(MOVES))
@pytest.mark.parametrize("lay", XOR_LAYERS)
def test_kit_cell_with_one_shape_moved_one_grid_step_is_found(lay, move):
    """One shape of the kit's inv_1 moved by one grid step (5 nm): not equal any more (the old check passed it),
    but near: found as a near-copy of sg13g2_inv_1."""
    dst = kit_inv_moved(lay, MOVES[move])
    assert equal_pairs([dst]) == []
    found = {k: s for _, k, s in near_pairs([dst])}
    assert KIT_CELL in found and found[KIT_CELL] > 0.99, found


def test_our_inv_1_is_near_no_kit_cell(tmp_path):
    """The twin: our own lode_inv_1, generated now, is neither equal nor near any kit cell."""
    from lodechain.cells import generate
    g = write_gds(tmp_path / "lode_inv_1.gds", generate("lode_inv_1"))
    assert equal_pairs([g]) == [] and near_pairs([g]) == []


def _metal1(h_dbu: int) -> dict:
    out = {n: kdb.Region() for n in XOR_LAYERS}
    out["Metal1"] = kdb.Region(kdb.Box(0, 0, 1000, h_dbu))
    return out


@pytest.mark.parametrize("h, near", [(505, True), (500, True), (495, False)], ids=["0.505", "0.500", "0.495"])
def test_near_threshold(tmp_path, h, near):
    """near_pairs on a 1 x 1 um Metal1 square of ours against a 1 um x h one in place of the kit: similarity
    h / 1 um; one grid step above NEAR and exactly at it are near, one step below is not."""
    from lodechain.geometry import Cell
    c = Cell("sq")
    c.rect("Metal1", 0, 0, 1.0, 1.0)
    g = write_gds(tmp_path / "sq.gds", c)
    assert similarity(_metal1(1000), _metal1(h)) == pytest.approx(h / 1000)
    found = near_pairs([g], kit={"k": _metal1(h)})
    assert (found == [("sq", "k", h / 1000)]) if near else found == [], found
