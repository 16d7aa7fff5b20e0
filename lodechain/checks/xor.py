"""KLayout XOR of Activ, GatPoly and Metal1 between our cells and every cell of the kit's stdcell GDS.

A cell of ours 'equals' a kit cell when all three layers XOR to nothing (both at their own origin)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..rules import kit_file, layer

KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
XOR_LAYERS = ("Activ", "GatPoly", "Metal1")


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


def equal_pairs(ours: list[Path]) -> list[tuple[str, str]]:
    """(our cell, kit cell) pairs whose Activ, GatPoly and Metal1 all XOR to nothing."""
    kit = _regions(kit_file(KIT_GDS))
    found = []
    for p in ours:
        for name, regs in _regions(p).items():
            if name != Path(p).stem:
                continue
            for kname, kregs in kit.items():
                if all((regs[n] ^ kregs[n]).is_empty() for n in XOR_LAYERS):
                    found.append((name, kname))
    return found
