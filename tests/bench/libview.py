"""What the bench reads from a Liberty file: cells, pins, timing / power groups, and Liberty boolean
expressions (`function`, `when`) evaluated on 0/1 pin values."""
from __future__ import annotations

import itertools
import re
from pathlib import Path

from lodechain.views.libparse import Group, parse

_ALLOWED = re.compile(r"^[A-Za-z_0-9!&|^() \t]*$")


def read(path: Path) -> Group:
    return parse(Path(path).read_text())


def expr_pins(expr: str) -> list[str]:
    return sorted(set(re.findall(r"[A-Za-z_][A-Za-z_0-9]*", expr)))


def evaluate(expr: str, values: dict[str, int]) -> int:
    """Liberty `!` `&` `^` `|` (that precedence, as Python's ~ & ^ |) on 0/1 values."""
    if not _ALLOWED.match(expr):
        raise ValueError(f"the bench reads only ! & ^ | ( ) 0 1 and pin names: {expr!r}")
    py = re.sub(r"[A-Za-z_][A-Za-z_0-9]*", lambda m: f"v[{m.group(0)!r}]", expr.replace("!", "~"))
    return eval(py, {"__builtins__": {}}, {"v": {k: int(x) for k, x in values.items()}}) & 1


def states(pins: list[str]):
    """Every 0/1 assignment of pins, in binary order."""
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def inputs_outputs(cell: Group) -> tuple[list[str], list[str]]:
    ins = [p.name for p in cell.groups("pin") if p.attr("direction") == "input"]
    outs = [p.name for p in cell.groups("pin") if p.attr("direction") == "output"]
    return ins, outs


def table_at(group: Group, kind: str, x: float, y: float) -> float:
    """The value of table `kind` at the grid point (x on index_1, y on index_2): the bench measures on grid
    points only, so no interpolation is involved."""
    i1, i2, rows = group.table(kind)
    i = min(range(len(i1)), key=lambda k: abs(i1[k] - x))
    j = min(range(len(i2)), key=lambda k: abs(i2[k] - y))
    if abs(i1[i] - x) > 1e-9 * max(1, x) or abs(i2[j] - y) > 1e-9 * max(1, y):
        raise ValueError(f"({x}, {y}) is not a grid point of {kind}")
    return rows[i][j]
