"""Issue 12, the XOR check against the kit cells at its limit (lodechain/checks/xor.py). The exact check
(equal_pairs: all of Activ, GatPoly and Metal1 XOR to nothing, both cells at their own origin) cannot see a kit
cell with one shape moved by one grid step (GRID = 5 nm), nor one placed off its origin, mirrored or inside a
larger cell of ours. near_pairs, over placements of the kit cell in ours (eight orientations, offsets from
same-size polygons and gates), sees them: contained (common / the kit cell's area) at or above CONTAIN, or
similarity (common / combined area) at or above NEAR. Pairs:
- sg13g2_inv_1, read from the kit GDS at run time (never committed), with one shape of Activ, GatPoly or Metal1
  moved one grid step (each direction), renamed lode_inv_1: at its own origin, shifted by one 0.48 um site, by
  odd offsets (1.235, 0.37) and (-0.37, 1.235) um, mirrored in x about its own centre, flipped as in an odd row,
  turned R180 and R90 off its origin, beside the shapes of our lode_buf_8 and over them, twice (a cell of more
  than three times its drawn area; the second time each of its polygons merges with one of ours, only its gates
  keep their size): equal_pairs misses each, near_pairs finds it (contained > 0.99); the old check (similarity
  at the own origin) missed the ones off their origin and the embedded ones; shifted by one site with every
  shape grown or shrunk by 10 nm a side (SIZE_TOL): found;
  its twin, our own lode_inv_1, is near no kit cell (and every cell of ours: tests/test_foundation_xor.py);
- the CONTAIN threshold: a kit cell of two 1 um Metal1 squares, one found whole in ours and the other in part,
  contained 0.8525 (one 5 nm step above 0.85) and 0.85 are near, 0.8475 is not;
- the NEAR threshold: a 1 um x h Metal1 box of ours against a 1 um Metal1 square of the kit, similarity h (and
  contained h, below CONTAIN): 0.505 and 0.5 are near, 0.495 is not."""
from __future__ import annotations

import klayout.db as kdb
import pytest

from lodechain.checks.xor import (CONTAIN, KIT_GDS, NEAR, XOR_LAYERS, _kit_regions, _regions, equal_pairs,
                                  near_pairs, similarity)
from lodechain.geometry import Cell, write_gds
from lodechain.rules import GRID, kit_file, layer

from conftest import BUILD

KIT_CELL = "sg13g2_inv_1"
MOVES = {"+x": (GRID, 0), "-x": (-GRID, 0), "+y": (0, GRID), "-y": (0, -GRID)}
SITE = 0.48      # the kit's site width (um)
ROW = 3.78       # the kit's row height (um)
# (transformation of the kit cell in ours, host: a cell of ours whose shapes are added, or None)
PLACED = {
    "site": (kdb.DTrans(SITE, 0), None),
    "odd": (kdb.DTrans(1.235, 0.37), None),
    "odd-y": (kdb.DTrans(-0.37, 1.235), None),
    "mirrored": (kdb.DTrans(kdb.DTrans.M90, kdb.DVector(1.44, 0)), None),      # in x, about its own centre
    "flipped-row": (kdb.DTrans(kdb.DTrans.M0, kdb.DVector(0, ROW)), None),
    "R180-odd": (kdb.DTrans(kdb.DTrans.R180, kdb.DVector(2.0, 4.1)), None),
    "R90-odd": (kdb.DTrans(kdb.DTrans.R90, kdb.DVector(4.1, 0.37)), None),     # not a row orientation
    "beside-buf_8": (None, "lode_buf_8"),                                       # abutting its right edge
    "over-buf_8": (kdb.DTrans(1.235, 0.37), "lode_buf_8"),
    # every polygon of the kit cell merges with shapes of lode_buf_8 (none keeps its size): found by its gates
    "merged-in-buf_8": (kdb.DTrans(2.0, 1.5), "lode_buf_8"),
}


def kit_inv_placed(name: str, lay: str, move: tuple[float, float], trans: kdb.DTrans | None = None,
                   host=None, grow: int = 0):
    """The kit's inv_1 with the largest shape of `lay` moved by `move` (um), then every shape of the three layers
    grown by `grow` nm a side (shrunk when negative), placed by `trans` in a cell named lode_inv_1 (with the shapes
    of `host`, a GDS of ours, when given; trans None: abutting host's right edge)."""
    ly = kdb.Layout()
    ly.read(str(kit_file(KIT_GDS)))
    keep = ly.cell(KIT_CELL)
    for c in list(ly.each_cell()):
        if c.cell_index() != keep.cell_index():
            ly.delete_cell(c.cell_index())
    shapes = keep.shapes(ly.find_layer(*layer(lay)))
    s = max(shapes.each(), key=lambda s: s.dbbox().area())
    s.transform(kdb.DTrans(*move))
    for n in XOR_LAYERS if grow else ():
        li = ly.find_layer(*layer(n))
        r = kdb.Region(keep.shapes(li)).sized(grow)
        keep.shapes(li).clear()
        keep.shapes(li).insert(r)
    top = ly.create_cell("lode_inv_1")
    if host is not None:
        ly.read(str(host))
        h = ly.cell(host.stem)
        top.insert(kdb.DCellInstArray(h.cell_index(), kdb.DTrans()))
        if trans is None:
            trans = kdb.DTrans(h.dbbox().right, 0)
    top.insert(kdb.DCellInstArray(keep.cell_index(), trans or kdb.DTrans()))
    top.flatten(True)
    dst = BUILD / "damaged" / f"kit_inv_1_{name}" / "lode_inv_1.gds"
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return dst


def _area(regs) -> int:
    return sum(regs[n].area() for n in XOR_LAYERS)


@pytest.mark.parametrize("move", list(MOVES))
@pytest.mark.parametrize("lay", XOR_LAYERS)
def test_kit_cell_with_one_shape_moved_one_grid_step_is_found(lay, move):
    """One shape of the kit's inv_1 moved by one grid step (5 nm), at its own origin: not equal any more, but
    near: found as a near-copy of sg13g2_inv_1."""
    dst = kit_inv_placed(f"{lay}_{move}", lay, MOVES[move])
    assert equal_pairs([dst]) == []
    found = {p.kit: p for p in near_pairs([dst])}
    assert KIT_CELL in found and found[KIT_CELL].contained > 0.99 and found[KIT_CELL].similarity > 0.99, found


@pytest.fixture(scope="module")
def hosts(tmp_path_factory):
    from lodechain.cells import generate
    out = tmp_path_factory.mktemp("hosts")
    return {n: write_gds(out / f"{n}.gds", generate(n)) for n in {h for _, h in PLACED.values() if h}}


@pytest.mark.parametrize("move", list(MOVES))
@pytest.mark.parametrize("lay", XOR_LAYERS)
@pytest.mark.parametrize("where", list(PLACED))
def test_kit_cell_off_its_origin_mirrored_or_embedded_is_found(hosts, where, lay, move):
    """The kit's inv_1, one shape moved 5 nm, placed off its origin, mirrored, turned or in a cell of ours of more
    than three times its area: found (contained > 0.99)."""
    trans, host = PLACED[where]
    dst = kit_inv_placed(f"{where}_{lay}_{move}", lay, MOVES[move], trans, hosts.get(host))
    regs, inv = _regions(dst)["lode_inv_1"], _kit_regions()[KIT_CELL]
    if host:
        assert _area(regs) > 3 * _area(inv)
    if where == "merged-in-buf_8":
        from lodechain.checks.xor import _Cell, _same_size
        a, k = _Cell(regs), _Cell(inv)
        assert len(_same_size(a.boxes, k.boxes)[0]) == 0 and len(_same_size(a.gates, k.gates)[0]) > 0
    if where not in ("mirrored", "flipped-row"):   # those two the old check saw (similarity 0.80 at the origin)
        assert similarity(regs, inv) < NEAR, "not a case the old check missed"
    assert equal_pairs([dst]) == []
    found = {p.kit: p for p in near_pairs([dst])}
    assert KIT_CELL in found and found[KIT_CELL].contained > 0.99, found


@pytest.mark.parametrize("grow", [10, -10], ids=["grown", "shrunk"])
@pytest.mark.parametrize("lay", XOR_LAYERS)
def test_kit_cell_resized_is_found(grow, lay):
    """The kit's inv_1, one shape moved 5 nm (+x), every shape then grown / shrunk by two grid steps a side (sizes
    20 nm off: SIZE_TOL), one site off its origin: found (contained >= CONTAIN; shrunk, ours holds less of it)."""
    dst = kit_inv_placed(f"resized{grow}_{lay}", lay, MOVES["+x"], kdb.DTrans(SITE, 0), grow=grow)
    assert equal_pairs([dst]) == []
    found = {p.kit: p for p in near_pairs([dst])}
    assert KIT_CELL in found and found[KIT_CELL].contained >= CONTAIN, found


def test_our_inv_1_is_near_no_kit_cell(tmp_path):
    """The twin: our own lode_inv_1, generated now, is neither equal nor near any kit cell."""
    from lodechain.cells import generate
    g = write_gds(tmp_path / "lode_inv_1.gds", generate("lode_inv_1"))
    assert equal_pairs([g]) == [] and near_pairs([g]) == []


def _metal1(*boxes) -> dict:
    out = {n: kdb.Region() for n in XOR_LAYERS}
    out["Metal1"] = kdb.Region()
    for b in boxes:
        out["Metal1"].insert(kdb.Box(*b))
    return out


@pytest.mark.parametrize("step, near", [(1, True), (0, True), (-1, False)], ids=["above", "at", "below"])
def test_contain_threshold(tmp_path, step, near):
    """Kit: two 1 um Metal1 squares 1 um apart. Ours: the first whole, 1 um x h of the second and a 1 x 4 um box
    apart (similarity 0.28, below NEAR): contained (1 + h / 1 um) / 2, h = 0.7 um at CONTAIN = 0.85; one grid
    step of h above (0.8525) and exactly at it are near, one step below (0.8475) is not."""
    assert CONTAIN == 0.85    # the value whose margins lodechain/checks/xor.py states
    h = round((2 * CONTAIN - 1) / GRID + step) * GRID
    c = Cell("ours")
    c.rect("Metal1", 0, 0, 1.0, 1.0)
    c.rect("Metal1", 2.0, 0, 3.0, h)
    c.rect("Metal1", 5.0, 0, 6.0, 4.0)
    g = write_gds(tmp_path / "ours.gds", c)
    found = near_pairs([g], kit={"k": _metal1((0, 0, 1000, 1000), (2000, 0, 3000, 1000))})
    want = (1 + h) / 2
    assert want == pytest.approx(CONTAIN + step * GRID / 2)
    if near:
        assert [(p.kit, p.contained) for p in found] == [("k", pytest.approx(want))], found
        assert found[0].similarity < NEAR
    else:
        assert found == [], found


@pytest.mark.parametrize("h, near", [(505, True), (500, True), (495, False)], ids=["0.505", "0.500", "0.495"])
def test_near_threshold(tmp_path, h, near):
    """A 1 um x h Metal1 box of ours against a 1 x 1 um Metal1 square in place of the kit: similarity h / 1 um
    (contained the same, below CONTAIN); one grid step above NEAR and exactly at it are near, one step below is
    not."""
    c = Cell("box")
    c.rect("Metal1", 0, 0, 1.0, h / 1000)
    g = write_gds(tmp_path / "box.gds", c)
    assert similarity(_metal1((0, 0, 1000, h)), _metal1((0, 0, 1000, 1000))) == pytest.approx(h / 1000)
    found = near_pairs([g], kit={"k": _metal1((0, 0, 1000, 1000))})
    if near:
        assert [(p.kit, p.similarity, p.contained) for p in found] == [("k", pytest.approx(h / 1000),
                                                                         pytest.approx(h / 1000))], found
    else:
        assert found == [], found
