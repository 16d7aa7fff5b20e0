"""Netlist-driven cell builder for multi-transistor cells (C-elements, latches, flip-flop).

Stages, each returning data (see the modules): netlist.read_circuit (hand CDL -> flat devices),
place.anneal (diffusion-sharing chains in the NMOS and PMOS rows of one template row), route.route
(Metal2/Metal3 grid router with spacing in the grid, negotiated congestion), build.draw (geometry).
The CDL in cdl/<cell>.cdl is the reference the layout is LVS-checked against.

This module registers the C-elements of the paper's Fig. 1 (refs/000_5c9153c56959bcdb.txt line 36-39).
"""
from __future__ import annotations

import re
from functools import lru_cache, partial
from pathlib import Path

from .build import build as build_cell
from .netlist import read_circuit

REPO = Path(__file__).resolve().parents[3]
LABEL_RE = re.compile(r"^([MS]?I\d+|MQ|QB)$")     # the paper's internal node names (and the flip-flop's copies)


def cdl_path(name: str) -> Path:
    return REPO / "cdl" / f"{name}.cdl"


@lru_cache(maxsize=None)
def _cell(name: str, groups: tuple[str, ...] | None = None, seed: int = 1):
    c = read_circuit(cdl_path(name))
    labels = tuple(sorted(n for n in c.nets() if LABEL_RE.match(n)))
    return build_cell(c, labels=labels, seed=seed, groups=list(groups) if groups else None)


def from_cdl(name: str, groups: tuple[str, ...] | None = None, seed: int = 1):
    """Generate cell `name` from its hand CDL (cached per process: the builder is deterministic)."""
    return _cell(name, groups, seed)


CELEMENTS = ("lode_cel2", "lode_cel3", "lode_celcg2", "lode_celcg3")
CELLS = {n: partial(from_cdl, n) for n in CELEMENTS}
