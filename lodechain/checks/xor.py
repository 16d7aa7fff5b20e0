"""KLayout XOR of Activ, GatPoly and Metal1 between our cells and every cell of the kit's stdcell GDS.

A cell of ours 'equals' a kit cell when all three layers XOR to nothing (both at their own origin): equal_pairs.
That alone cannot see a near-copy (a kit cell with one shape moved one 5 nm grid step XORs to two slivers), a kit
cell placed off its origin, mirrored or turned, or a kit cell inside a larger cell of ours. near_pairs measures
instead, over relative placements of the kit cell in ours, how much of the two is common:

- placements: each of the eight orientations of the kit cell (ORIENTS: the four of a cell in a row, mirrored in
  x and flipped as in an odd row among them, and the four turned by 90 degrees), moved by
  - the offsets that map a polygon of one of the three layers of the kit cell onto a polygon of the same layer in
    ours whose width and height differ by at most SIZE_TOL (20 nm): lower-left corner on lower-left corner,
    upper-right on upper-right, centre on centre (a copy with a shape moved or stretched still gives its offset
    from its other shapes; one with every shape grown or shrunk by up to two grid steps a side, from centres);
  - the offsets that map the kit cell's gates (Activ AND GatPoly) centre on centre onto gates of ours of the
    same size, where at least half of its gates land so (a gate keeps its size where every polygon of the kit
    cell merges with shapes of ours);
  - and r0 at the origin (the old check's one placement).
  Merged polygons, so the offsets are few: 8676 placements measured for the library (45 x 84 pairs).
- at each placement, common = sum over the three layers of area(ours AND kit placed);
  contained = common / the kit cell's drawn area: how much of the kit cell is found in ours (1 for a copy
  wherever it sits, also inside a cell of ours of any size);
  similarity = common / combined area (area(ours OR kit placed)): 1 for a copy of the whole cell; never above
  `contained`, it finds what `contained` cannot: a cell of ours that is mostly a part of a kit cell.
- a pair is near when its largest `contained` is at or above CONTAIN, or its largest similarity at or above NEAR.

Thresholds, measured on our 45 cells against the kit's 84 (cells as at the commit that set CONTAIN):
- ours, at the placements above: contained at most 0.612 (lode_inv_4 / sg13g2_inv_1: an inverter holds much
  of an inverter), similarity at most 0.320 (lode_inv_4 / sg13g2_nand4_1). At any placement (a dense scan of
  `contained`, not part of the check: 40 nm raster cross-correlation in all eight orientations, the best three
  offsets of each refined at 5 nm with these regions): at most 0.744, against sg13g2_fill_1 flipped (1.09 um2:
  its rails and tap lie in our rails and tap ring; lode_lsup_1 / _2, 0.740 for most of our cells; turned by 90
  degrees at most 0.691), 0.677 against a kit cell other than the fill, decap and antenna cells (lode_inv_8 /
  sg13g2_inv_1).
- copies (tests/test_limits_xor.py): sg13g2_inv_1 with one shape moved 5 nm, off its origin, mirrored, turned,
  beside or merged into lode_buf_8's shapes: contained at least 0.992; shifted with every shape shrunk 10 nm a
  side: 0.927.
CONTAIN = 0.85: 0.106 above the dense scan's 0.744 (0.238 above 0.612), 0.142 below the copies' 0.992 (0.077
below the shrunk copy). NEAR = 0.5 as before (ours 0.320; copies of the whole cell > 0.99)."""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

import klayout.db as kdb
import numpy as np

from ..rules import kit_file, layer

KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
XOR_LAYERS = ("Activ", "GatPoly", "Metal1")
NEAR = 0.5       # similarity (common / combined area) at or above: near
CONTAIN = 0.85   # contained (common / the kit cell's area) at or above: near
SIZE_TOL = 20    # dbu (1 nm): widths / heights that count as the same size for an anchor (2 grid steps a side)
# the eight orientations, by KLayout's names: r0, r180, m90 (mirrored in x: x -> -x), m0 (flipped as in an odd
# row: y -> -y) are those of a cell in a row; r90, r270, m45, m135 turn it by 90 degrees
ORIENTS = {t.to_s().split()[0]: t for t in (kdb.Trans.R0, kdb.Trans.R180, kdb.Trans.M90, kdb.Trans.M0,
                                            kdb.Trans.R90, kdb.Trans.R270, kdb.Trans.M45, kdb.Trans.M135)}


def _regions(path: Path) -> dict[str, dict[str, kdb.Region]]:
    ly = kdb.Layout()
    ly.read(str(path))
    idx = {n: ly.find_layer(*layer(n)) for n in XOR_LAYERS}
    out = {}
    for c in ly.each_cell():
        regs = {}
        for n, li in idx.items():
            r = kdb.Region(c.begin_shapes_rec(li)) if li is not None else kdb.Region()
            regs[n] = r.merged()
        out[c.name] = regs
    return out


@lru_cache(maxsize=1)
def _kit_regions() -> dict[str, dict[str, kdb.Region]]:
    return _regions(kit_file(KIT_GDS))


def _ours(paths: list[Path]):
    """(cell name, regions) of each file's cell named as the file."""
    for p in paths:
        for name, regs in _regions(p).items():
            if name == Path(p).stem:
                yield name, regs


def equal_pairs(ours: list[Path]) -> list[tuple[str, str]]:
    """(our cell, kit cell) pairs whose Activ, GatPoly and Metal1 all XOR to nothing."""
    kit = _kit_regions()
    return [(name, kname) for name, regs in _ours(ours) for kname, kregs in kit.items()
            if all((regs[n] ^ kregs[n]).is_empty() for n in XOR_LAYERS)]


def similarity(a: dict[str, kdb.Region], b: dict[str, kdb.Region]) -> float:
    """Common over combined drawn area of Activ, GatPoly and Metal1, both as given (0 when both are empty)."""
    common = sum((a[n] & b[n]).area() for n in XOR_LAYERS)
    union = sum((a[n] | b[n]).area() for n in XOR_LAYERS)
    return common / union if union else 0.0


class _Cell:
    """A cell's merged regions with their areas, the bounding boxes of their polygons as rows (layer index, x0,
    y0, x1, y1) and those of its gates (Activ AND GatPoly)."""

    def __init__(self, regs: dict[str, kdb.Region]):
        self.regs = regs
        self.area = {n: regs[n].area() for n in XOR_LAYERS}
        self.total = sum(self.area.values())
        self.boxes = _boxes([regs[n] for n in XOR_LAYERS])
        self.gates = _boxes([regs["Activ"] & regs["GatPoly"]])
        # layers by decreasing area: the early stop in _common bounds soonest
        self.order = sorted((n for n in XOR_LAYERS if self.area[n]), key=lambda n: -self.area[n])


def _boxes(regions: list[kdb.Region]) -> np.ndarray:
    return np.array([[i, b.left, b.bottom, b.right, b.top] for i, r in enumerate(regions)
                     for b in (p.bbox() for p in r.each())], dtype=np.int64).reshape(-1, 5)


# each orientation as a matrix: (x, y) -> (m[0] x + m[1] y, m[2] x + m[3] y)
_MATRIX = {o: (t.trans(kdb.Point(1, 0)).x, t.trans(kdb.Point(0, 1)).x, t.trans(kdb.Point(1, 0)).y,
               t.trans(kdb.Point(0, 1)).y) for o, t in ORIENTS.items()}


def _orient_boxes(B: np.ndarray, o: str) -> np.ndarray:
    """Rows (x0, y0, x1, y1) of boxes turned / mirrored by orientation o about the origin."""
    m00, m01, m10, m11 = _MATRIX[o]
    xa, ya = m00 * B[:, 0] + m01 * B[:, 1], m10 * B[:, 0] + m11 * B[:, 1]
    xb, yb = m00 * B[:, 2] + m01 * B[:, 3], m10 * B[:, 2] + m11 * B[:, 3]
    return np.stack([np.minimum(xa, xb), np.minimum(ya, yb), np.maximum(xa, xb), np.maximum(ya, yb)], axis=1)


@lru_cache(maxsize=1)
def _kit_oriented() -> dict[str, dict[str, _Cell]]:
    return _oriented(_kit_regions())


def _oriented(kit: dict) -> dict[str, dict[str, _Cell]]:
    return {k: {o: _Cell({n: r.transformed(t) for n, r in regs.items()}) for o, t in ORIENTS.items()}
            for k, regs in kit.items()}


def _same_size(A: np.ndarray, K: np.ndarray, turned: bool = False) -> tuple[np.ndarray, np.ndarray]:
    """Rows of A and of K on the same layer whose widths and heights (K's turned by 90 degrees: its heights and
    widths) differ by at most SIZE_TOL."""
    kw, kh = K[:, 3] - K[:, 1], K[:, 4] - K[:, 2]
    if turned:
        kw, kh = kh, kw
    return np.nonzero((A[:, None, 0] == K[None, :, 0])
                      & (np.abs((A[:, None, 3] - A[:, None, 1]) - kw[None, :]) <= SIZE_TOL)
                      & (np.abs((A[:, None, 4] - A[:, None, 2]) - kh[None, :]) <= SIZE_TOL))


_KEY = 1 << 32    # offsets (dbu) are far below 2**31


def offsets(a: _Cell, k: _Cell) -> dict[str, set[tuple[int, int]]]:
    """Per orientation, the offsets (dbu) that move the kit cell k (as drawn, r0) so oriented onto ours a:
    - for each pair of polygons on one layer whose widths and heights differ by at most SIZE_TOL, lower-left
      corner on lower-left corner, upper-right on upper-right and centre on centre;
    - centre on centre of gates (Activ AND GatPoly) of the same size, where at least half of the kit cell's gates
      land so (a gate stays a rectangle of its own where the kit cell's diffusion, poly and metal merge with
      shapes of ours; the vote keeps the offsets few where both cells have many gates of one size)."""
    out = {o: set() for o in ORIENTS}
    for A, K, votes in ((a.boxes, k.boxes, 1), (a.gates, k.gates, -(-len(k.gates) // 2))):
        if not len(A) or not len(K):
            continue
        for turned in (False, True):
            ia, ik = _same_size(A, K, turned)
            if not len(ia):
                continue
            Am, Km = A[ia, 1:], K[ik, 1:]
            for o in ORIENTS:
                if (_MATRIX[o][0] == 0) != turned:
                    continue
                Ko = _orient_boxes(Km, o)
                c = (Am[:, :2] + Am[:, 2:] - Ko[:, :2] - Ko[:, 2:]) // 2
                if votes > 1:
                    key, n = np.unique(c[:, 0] * _KEY + c[:, 1], return_counts=True)   # (dx, dy) as one int
                    dx, dy = np.divmod(key[n >= votes] + _KEY // 2, _KEY)
                    out[o].update(zip(dx.tolist(), (dy - _KEY // 2).tolist()))
                else:
                    d = np.concatenate([Am[:, :2] - Ko[:, :2], Am[:, 2:] - Ko[:, 2:], c])
                    out[o].update(map(tuple, d.tolist()))
    return out


def _bound(a: _Cell, k: _Cell) -> int:
    """Common area at any placement is at most this: per layer the smaller of the two areas."""
    return sum(min(a.area[n], k.area[n]) for n in XOR_LAYERS)


def _common(a: _Cell, k: _Cell, d: tuple[int, int], need: float) -> int | None:
    """Common area of ours and k moved by d; None as soon as it cannot reach `need` (the layers still to come
    counted at their bound)."""
    left, common = _bound(a, k), 0
    for n in k.order:
        left -= min(a.area[n], k.area[n])
        if a.area[n]:
            common += (a.regs[n] & k.regs[n].moved(*d)).area()
        if common + left < need:
            return None
    return common


class Near(NamedTuple):
    ours: str
    kit: str
    contained: float     # largest over placements of common / the kit cell's area
    similarity: float    # largest over placements of common / combined area
    placement: str       # of the largest `contained`: orientation and offset (um) of the kit cell in ours


def best(a: _Cell, kit: dict[str, _Cell], contain: float = 0.0, near: float = 0.0):
    """(contained, similarity, placement) of the kit cell (its four orientations) in ours, each the largest over
    the placements; a placement whose common area cannot reach either threshold is cut short (both 0: all
    measured in full)."""
    bc, bs, where = 0.0, 0.0, ""
    k = kit["r0"]
    # contained >= contain <=> common >= contain |k|; similarity >= near <=> common >= near / (1 + near) (|a| + |k|)
    need = min(contain * k.total, near / (1 + near) * (a.total + k.total))
    if not k.total or _bound(a, k) < need:     # the same in every orientation
        return bc, bs, where
    places = offsets(a, k)
    places["r0"].add((0, 0))                   # both at their own origin: the exact XOR's placement
    for o, ds in places.items():
        k = kit[o]
        for d in ds:
            c = _common(a, k, d, need)
            if c is None:
                continue
            if c / k.total > bc:
                bc, where = c / k.total, f"{o} {d[0] / 1000:+.3f} {d[1] / 1000:+.3f}"
            bs = max(bs, c / (a.total + k.total - c))
    return bc, bs, where


def scores(ours: list[Path], kit: dict | None = None, contain: float = 0.0, near: float = 0.0) -> list[Near]:
    """Near of every (our cell, kit cell) pair. kit: {name: regions} to compare with
    instead of the kit's cells (for tests of the thresholds)."""
    kit = _kit_oriented() if kit is None else _oriented(kit)
    out = []
    for name, regs in _ours(ours):
        a = _Cell(regs)
        for kname, korient in kit.items():
            c, s, where = best(a, korient, contain, near)
            out.append(Near(name, kname, c, s, where))
    return out


def near_pairs(ours: list[Path], contain: float = CONTAIN, near: float = NEAR,
               kit: dict | None = None) -> list[Near]:
    """Every pair whose kit cell is found in ours (contained >= contain) or that is near as a whole
    (similarity >= near) at some placement: exact copies, near-copies, moved, mirrored and embedded ones."""
    return [p for p in scores(ours, kit, contain, near) if p.contained >= contain or p.similarity >= near]
