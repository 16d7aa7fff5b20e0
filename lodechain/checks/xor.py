"""KLayout XOR of Activ, GatPoly and Metal1 between our cells and every cell of the kit's stdcell GDS.

A cell of ours 'equals' a kit cell when all three layers XOR to nothing (both at their own origin): equal_pairs.
That alone cannot see a near-copy: a kit cell with one shape moved by one 5 nm grid step XORs to two slivers
5 nm wide, which is not nothing, so the copy passed. near_pairs measures instead how much of the two cells is
common: similarity = sum over the three layers of area(ours AND kit) / sum of area(ours OR kit), both at their own
origin (1 for a copy; 0.99+ for a kit cell with one shape moved one grid step). A pair at or above NEAR is a
near-copy. NEAR = 0.5 (more than half of the two cells' drawn area in common); measured on our 45 cells against
the kit's 84 (cells as at 390247d): the largest similarity is 0.251 (lode_inv_8 / sg13g2_einvn_2).

Not seen by either: a kit cell placed off its origin, mirrored, or embedded in a cell more than twice its drawn
area (similarity < 0.5)."""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import klayout.db as kdb

from ..rules import kit_file, layer

KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
XOR_LAYERS = ("Activ", "GatPoly", "Metal1")
NEAR = 0.5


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
    """Common over combined drawn area of Activ, GatPoly and Metal1 (0 when both are empty)."""
    common = sum((a[n] & b[n]).area() for n in XOR_LAYERS)
    union = sum((a[n] | b[n]).area() for n in XOR_LAYERS)
    return common / union if union else 0.0


def near_pairs(ours: list[Path], near: float = NEAR, kit: dict | None = None) -> list[tuple[str, str, float]]:
    """(our cell, kit cell, similarity) of every pair at or above `near`: exact and near-copies. kit: {name:
    regions} to compare with instead of the kit's cells (for tests of the threshold)."""
    kit = _kit_regions() if kit is None else kit
    area = lambda r: sum(r[n].area() for n in XOR_LAYERS)
    kit_area = {k: area(r) for k, r in kit.items()}
    out = []
    for name, regs in _ours(ours):
        a = area(regs)
        for kname, kregs in kit.items():
            # similarity <= min(area) / max(area) (common <= the smaller, combined >= the larger): skip the rest
            lo, hi = sorted((a, kit_area[kname]))
            if hi and lo < near * hi:
                continue
            s = similarity(regs, kregs)
            if s >= near:
                out.append((name, kname, round(s, 4)))
    return out
