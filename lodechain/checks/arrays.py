"""Test arrays for the kit DRC: every cell alone (spaced apart), and every cell beside every other.

The abutment array walks an Eulerian circuit of the complete digraph (loops included) over the tokens
(cell, R0 | MY), so every ordered pair of cells meets in all four mirror combinations; the walk is
wrapped into rows that alternate R0 / MX (shared rails), and walked twice with the row parity swapped,
so every pair also meets in both row orientations. Its rows end raggedly (wrapped at ROW_LEN).

The level-shifter array (ls_abutment_array) puts every cell beside each 3.3 V cell on both sides in
every mirror combination and row orientation, with rows filled to one span by a pad cell: a row sharing
its VDD rail with a 3.3 V cell must not end beside the cell's island (docs/template.md, "Placement rule").
The 1.2 V cells meet each other, ragged row ends included, in the abutment array."""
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


# ---------------------------------------------------------------- 3.3 V cells: every cell beside each of them
LS_PAD = 6          # pad cells before each row of the level-shifter array


def star_tokens(names: list[str], centres: list[str]) -> list[tuple[str, bool]]:
    """A walk in which every (centre, R0 | MY) token meets every (cell, R0 | MY) token on both sides:
    c t1 c t2 c ... c tn for each centre token c, one centre after the other."""
    toks = [(n, m) for n in sorted(names) for m in (False, True)]
    walk: list[tuple[str, bool]] = []
    for c in [(n, m) for n in sorted(centres) for m in (False, True)]:
        for t in toks:
            walk += [c, t]
        walk.append(c)
    return walk


def wrap_rows(walk: list[tuple[str, bool]], cells: dict[str, Cell]) -> list[list[tuple[str, bool]]]:
    """Rows of about ROW_LEN; a wrapped row starts with the last token of the previous one (keeps its pair)."""
    rows: list[list[tuple[str, bool]]] = [[]]
    length = 0.0
    for tok in walk:
        rows[-1].append(tok)
        length += cells[tok[0]].width
        if length > ROW_LEN:
            rows.append([tok])
            length = cells[tok[0]].width
    return rows


def filled_rows_array(rows: list[list[tuple[str, bool]]], cells: dict[str, Cell], pad: Cell,
                      name: str) -> tuple[Cell, int, set]:
    """The rows placed twice (rows alternating R0 / MX, the second time with the parity swapped, one empty
    row between), each row filled with `pad` cells to one common span on both sides: no row ends beside a
    cell of the row sharing its rail (the placement rule of 3.3 V cells, docs/template.md). Returns the
    layout, the number of placed cells (pads not counted) and the set of ordered neighbour pairs
    ((left token), (right token), row flipped) that were placed."""
    span = max(sum(cells[c].width for c, _ in r) for r in rows)
    top, n, pairs = Cell(name), 0, set()
    for parity in (0, 1):
        for i, row in enumerate(rows):
            r = (len(rows) + 1) * parity + i
            flip = (i + parity) % 2 == 1
            x = -LS_PAD * pad.width
            for _ in range(LS_PAD):
                _place(top, pad, x, r * ROW_H, False, flip)
                x += pad.width
            for k, (cname, my) in enumerate(row):
                _place(top, cells[cname], x, r * ROW_H, my, flip)
                x += cells[cname].width
                n += 1
                if k:
                    pairs.add((row[k - 1], (cname, my), flip))
            while x < span + LS_PAD * pad.width - 1e-9:
                _place(top, pad, x, r * ROW_H, False, flip)
                x += pad.width
    return top, n, pairs


def ls_abutment_array(cells: dict[str, Cell], centres: list[str], pad: Cell,
                      name: str = "ls_abut_array") -> tuple[Cell, int, set]:
    """Every cell of `cells` beside each centre (the 3.3 V cells), in both mirror combinations, on both
    sides, in R0 and MX rows, with rows filled to one span (filled_rows_array)."""
    return filled_rows_array(wrap_rows(star_tokens(list(cells), centres), cells), cells, pad, name)


def missing_pairs(pairs: set, names: list[str], centres: list[str]) -> list:
    """Ordered neighbour pairs around each centre that the array did not place (empty when complete)."""
    toks = [(n, m) for n in sorted(names) for m in (False, True)]
    need = {(a, b, f) for c in centres for m in (False, True) for t in toks for f in (False, True)
            for a, b in (((c, m), t), (t, (c, m)))}
    return sorted(need - pairs)
