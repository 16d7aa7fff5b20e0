"""Test arrays for the kit DRC: every cell alone (spaced apart), and every cell beside every other.

Mirror symmetry: the kit's rules do not depend on the layout's handedness, so a junction of token
(A, a) on the left of (B, b) (a, b: mirrored about the y axis, MY) is checked by its mirror image,
(B, not b) on the left of (A, not a). Each junction class is placed at least once, not twice:

The abutment array (1.2 V cells) walks an Eulerian circuit of the digraph over the tokens (cell, R0 | MY)
with the arcs (A R0 -> B R0) for every ordered pair, (A R0 -> B MY) for A <= B and (A MY -> B R0) for
A >= B (every token has as many arcs out as in). These hold one junction of every class: right edge to
left edge (R0 R0), right to right (R0 MY) and left to left (MY R0) for every pair, loops included; MY MY
junctions are the mirror images of R0 R0 ones. The walk is wrapped into rows that alternate R0 / MX
(shared rails; an MX row is the x-axis mirror image of an R0 row), so rows meet above and below. Its rows
end raggedly (wrapped at ROW_LEN). `core_pairs` / `missing_core_pairs` check the walk's coverage.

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


def core_arcs(names: list[str]) -> dict[tuple[str, bool], list[tuple[str, bool]]]:
    """The arcs of the abutment walk (module doc): one junction of every mirror class."""
    names = sorted(names)
    arcs = {(n, m): [] for n in names for m in (False, True)}
    for i, a in enumerate(names):
        for j, b in enumerate(names):
            arcs[(a, False)].append((b, False))
            if i <= j:
                arcs[(a, False)].append((b, True))
            if i >= j:
                arcs[(a, True)].append((b, False))
    return arcs


def euler_tokens(names: list[str]) -> list[tuple[str, bool]]:
    """Hierholzer's walk over core_arcs (balanced and strongly connected, so it uses every arc once)."""
    todo = {t: list(reversed(v)) for t, v in core_arcs(names).items()}
    start = (sorted(names)[0], False)
    stack, walk = [start], []
    while stack:
        v = stack[-1]
        if todo[v]:
            stack.append(todo[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def mirror_class(a: tuple[str, bool], b: tuple[str, bool]) -> tuple:
    """The junction a|b and its mirror image (not b)|(not a) as one key."""
    return min((a, b), ((b[0], not b[1]), (a[0], not a[1])))


def missing_core_pairs(walk: list[tuple[str, bool]], names: list[str]) -> list:
    """Junction classes of every ordered token pair that a walk does not place (empty when complete)."""
    toks = [(n, m) for n in sorted(names) for m in (False, True)]
    need = {mirror_class(a, b) for a in toks for b in toks}
    return sorted(need - {mirror_class(a, b) for a, b in zip(walk, walk[1:])})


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


def abutment_array(cells: dict[str, Cell], name: str = "abut_array") -> tuple[Cell, int, list]:
    """The abutment walk placed in rows alternating R0 / MX. Returns the layout, the number of placed cells
    and the walk (for missing_core_pairs)."""
    top = Cell(name)
    walk = euler_tokens(sorted(cells))
    n = 0
    for i, row in enumerate(wrap_rows(walk, cells)):
        x = 0.0
        for cname, my in row:
            _place(top, cells[cname], x, i * ROW_H, my, i % 2 == 1)
            x += cells[cname].width
            n += 1
    return top, n, walk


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
    """A walk in which every centre (R0) meets every (cell, R0 | MY) token on both sides: c t1 c t2 c ... c tn
    for each centre c, one centre after the other. The centre's MY junctions are their mirror images
    ((t, m) | (c, R0) mirrors to (c, MY) | (t, not m)): module doc."""
    toks = [(n, m) for n in sorted(names) for m in (False, True)]
    walk: list[tuple[str, bool]] = []
    for c in [(n, False) for n in sorted(centres)]:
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
    """Junction classes (mirror_class, row flipped) around each centre, in both row orientations, that the
    array did not place (empty when complete)."""
    toks = [(n, m) for n in sorted(names) for m in (False, True)]
    need = {(mirror_class(a, b), f) for c in centres for m in (False, True) for t in toks for f in (False, True)
            for a, b in (((c, m), t), (t, (c, m)))}
    return sorted(need - {(mirror_class(a, b), f) for a, b, f in pairs})
