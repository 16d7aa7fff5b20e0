"""Test arrays for the kit DRC: every cell alone (spaced apart), and every cell beside every other.

The abutment array walks an Eulerian circuit of the complete digraph (loops included) over the tokens
(cell, R0 | MY), so every ordered pair of cells meets in all four mirror combinations; the walk is
wrapped into rows that alternate R0 / MX (shared rails), and walked twice with the row parity swapped,
so every pair also meets in both row orientations."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass

from ..geometry import Box, Cell
from ..template import ROW_H

LONE_GAP = 5.0      # um between lone cells: beyond every spacing rule (NW.b1 = 1.8 um is the largest)
ROW_LEN = 80.0      # um of cells per abutment row before wrapping


def euler_tokens(names: list[str]) -> list[tuple[str, bool]]:
    """Hierholzer's walk on the complete digraph with loops over (name, mirrored) tokens."""
    toks = [(n, m) for n in names for m in (False, True)]
    todo = {t: list(toks) for t in toks}
    stack, walk = [toks[0]], []
    while stack:
        v = stack[-1]
        if todo[v]:
            stack.append(todo[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


@dataclass
class Placement:
    name: str
    box: Box


def _place(top: Cell, c: Cell, x: float, y_row: float, mirror_y: bool, flip_row: bool) -> Box:
    w = c.width
    ox = x + w if mirror_y else x
    oy = y_row + ROW_H if flip_row else y_row
    rot = math.pi if mirror_y else 0.0
    refl = flip_row != mirror_y   # MY = rot180 + x-reflection; MX = x-reflection; both = rot180
    top.add_ref(c, ox, oy, rotation=rot, x_reflection=refl)
    return Box(x, y_row, x + w, y_row + ROW_H)


def abutment_array(cells: dict[str, Cell], name: str = "abut_array") -> tuple[Cell, int]:
    top = Cell(name)
    walk = euler_tokens(sorted(cells))
    rows: list[list[tuple[str, bool]]] = [[]]
    length = 0.0
    for tok in walk:
        rows[-1].append(tok)
        length += cells[tok[0]].width
        if length > ROW_LEN:
            rows.append([tok])          # repeat the last cell so the wrap keeps its right neighbour
            length = cells[tok[0]].width
    n = 0
    for parity in (0, 1):
        for i, row in enumerate(rows):
            r = (len(rows) + 1) * parity + i    # one empty row between the two walks
            x = 0.0
            for cname, my in row:
                _place(top, cells[cname], x, r * ROW_H, my, (i + parity) % 2 == 1)
                x += cells[cname].width
                n += 1
    return top, n


def lone_array(cells: dict[str, Cell], name: str = "lone_array") -> tuple[Cell, list[Placement]]:
    top = Cell(name)
    out, x = [], 0.0
    for cname in sorted(cells):
        out.append(Placement(cname, _place(top, cells[cname], x, 0.0, False, False)))
        x += cells[cname].width + LONE_GAP
    return top, out


def locate(value: str, placements: list[Placement]) -> str:
    """Which lone cell an error marker of a .lyrdb value (first coordinate) lies in."""
    m = re.search(r"\(?(-?[\d.]+),(-?[\d.]+)", value)
    if not m:
        return "?"
    x, y = float(m.group(1)), float(m.group(2))
    for p in placements:
        if p.box.x0 - LONE_GAP / 2 <= x <= p.box.x1 + LONE_GAP / 2:
            return p.name
    return "?"
