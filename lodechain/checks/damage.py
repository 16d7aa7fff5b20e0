"""Damaged copies of a cell's GDS, for showing that each check catches what it should."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..geometry import Box
from ..rules import layer


def _load(src: Path):
    ly = kdb.Layout()
    ly.read(str(src))
    return ly


def remove_shapes(src: Path, dst: Path, cell: str, lay: str, inside: Box) -> int:
    """Delete the shapes of `lay` lying inside `inside`; returns how many."""
    ly = _load(src)
    c = ly.cell(cell)
    li = ly.find_layer(*layer(lay))
    probe = kdb.DBox(inside.x0, inside.y0, inside.x1, inside.y1)
    gone = [s for s in c.shapes(li).each() if s.dbbox().inside(probe)]
    for s in gone:
        c.shapes(li).erase(s)
    ly.write(str(dst))
    return len(gone)


def add_rect(src: Path, dst: Path, cell: str, lay: str, b: Box) -> None:
    ly = _load(src)
    ly.cell(cell).shapes(ly.layer(*layer(lay))).insert(kdb.DBox(b.x0, b.y0, b.x1, b.y1))
    ly.write(str(dst))


def swap_labels(src: Path, dst: Path, cell: str, a: str, b: str) -> None:
    """Exchange two pin label texts (e.g. two inputs)."""
    ly = _load(src)
    c = ly.cell(cell)
    for li in ly.layer_indexes():
        for s in c.shapes(li).each():
            if s.is_text() and s.text_string in (a, b):
                t = s.text
                t.string = b if s.text_string == a else a
                s.text = t
    ly.write(str(dst))


def rename_cell(src: Path, dst: Path, old: str, new: str) -> None:
    ly = _load(src)
    ly.cell(old).name = new
    ly.write(str(dst))
