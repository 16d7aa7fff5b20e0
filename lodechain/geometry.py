"""Thin geometry layer: the only module that calls gdstk. Cell code draws rectangles by layer name."""
from __future__ import annotations

import os
import threading
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .rules import layer, snap


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def w(self) -> float:
        return round(self.x1 - self.x0, 4)

    @property
    def h(self) -> float:
        return round(self.y1 - self.y0, 4)

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2

    def grow(self, dx: float, dy: float | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)


class Cell:
    """A cell being drawn. Coordinates in um, snapped to the grid on the way in."""

    def __init__(self, name: str):
        self.name = name
        self._c = gdstk.Cell(name)
        self.shapes: list[tuple[str, Box]] = []
        self.pins: dict[str, list[tuple[str, Box]]] = {}

    def rect(self, lay: str, x0: float, y0: float, x1: float, y1: float) -> Box:
        b = Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if b.w <= 0 or b.h <= 0:
            raise ValueError(f"{self.name}: empty {lay} rectangle {b}")
        l, d = layer(lay)
        self._c.add(gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1), layer=l, datatype=d))
        self.shapes.append((lay, b))
        return b

    def box(self, lay: str, b: Box) -> Box:
        return self.rect(lay, b.x0, b.y0, b.x1, b.y1)

    def label(self, lay: str, text: str, x: float, y: float) -> None:
        l, d = layer(lay)
        self._c.add(gdstk.Label(text, (snap(x), snap(y)), layer=l, texttype=d))

    def pin(self, net: str, metal: str, b: Box, label: bool = True) -> Box:
        """Drawn metal + pin purpose + a text label the kit's LVS reads (metal.text)."""
        self.box(metal, b)
        self.box(metal + ".pin", b)
        if label:
            self.label(metal + ".text", net, b.cx, b.cy)
        self.pins.setdefault(net, []).append((metal, b))
        return b

    def add_ref(self, other: "Cell", x: float = 0.0, y: float = 0.0, rotation: float = 0.0,
                x_reflection: bool = False) -> None:
        self._c.add(gdstk.Reference(other._c, (snap(x), snap(y)), rotation=rotation, x_reflection=x_reflection))

    @property
    def gds_cell(self) -> gdstk.Cell:
        return self._c


def write_gds(path: Path, top: Cell, *others: Cell) -> Path:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    seen = set()
    for c in (top, *others):
        for sub in [c.gds_cell, *c.gds_cell.dependencies(True)]:
            if sub.name not in seen:
                seen.add(sub.name)
                lib.add(sub)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # written beside and renamed: a reader in another process (an extraction) never sees half a file
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    lib.write_gds(str(tmp))
    os.replace(tmp, path)
    return path
