"""Cell registry: name -> generator returning a drawn Cell."""
from __future__ import annotations

from . import logic, physical, ties
from . import shifters
from . import complex as complex_cells, gates, latches

CELLS = {}
CELLS.update(logic.CELLS)
CELLS.update(ties.CELLS)
CELLS.update(physical.CELLS)
CELLS.update(shifters.CELLS)
CELLS.update(complex_cells.CELLS)
CELLS.update(latches.CELLS)
CELLS.update(gates.CELLS)


def generate(name: str):
    if name not in CELLS:
        raise KeyError(f"unknown cell {name!r}; known cells: {', '.join(sorted(CELLS))}")
    return CELLS[name]()
