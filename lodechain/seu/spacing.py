"""Node spacing from the layout: the shortest distance between the drain/source diffusions (Activ
connected to the node) of two storage nodes, read from the kit LVS database of the cell (the .lvsdb
that lodechain.extract writes before extracting; it holds each device terminal's shapes).

Only S/D terminals count (gate poly is not a collecting junction). Distances in um; 0 would mean the
two nodes share a diffusion (impossible for distinct nets).
"""
from __future__ import annotations

import itertools
import math
from pathlib import Path


def _seg_dist(a, b, c, d) -> float:
    """Distance between segments ab and cd (points as (x, y))."""
    def pt_seg(p, s0, s1):
        vx, vy = s1[0] - s0[0], s1[1] - s0[1]
        wx, wy = p[0] - s0[0], p[1] - s0[1]
        L = vx * vx + vy * vy
        t = 0.0 if L == 0 else max(0.0, min(1.0, (wx * vx + wy * vy) / L))
        return math.hypot(wx - t * vx, wy - t * vy)
    return min(pt_seg(a, c, d), pt_seg(b, c, d), pt_seg(c, a, b), pt_seg(d, a, b))


def _poly_dist(p, q) -> float:
    """Shortest distance between two disjoint simple polygons given as point lists."""
    best = float("inf")
    for i in range(len(p)):
        a, b = p[i], p[(i + 1) % len(p)]
        for j in range(len(q)):
            best = min(best, _seg_dist(a, b, q[j], q[(j + 1) % len(q)]))
    return best


def diffusions(lvsdb: Path | str, nodes: list[str], cell: str | None = None) -> dict[str, list]:
    """node -> list of S/D diffusion polygons (um point lists) of the devices touching it."""
    import klayout.db as db
    l2n = db.LayoutVsSchematic()
    l2n.read(str(lvsdb))
    dbu = l2n.internal_layout().dbu
    nl = l2n.netlist()
    c = nl.circuit_by_name(cell) if cell else nl.top_circuit()
    if c is None:
        raise ValueError(f"{lvsdb}: no circuit {cell}")
    out = {}
    for n in nodes:
        net = c.net_by_name(n)
        if net is None:
            raise ValueError(f"{lvsdb}: no net {n} (label it in the layout)")
        polys, seen = [], set()
        for tr in net.each_terminal():
            if tr.terminal_def().name not in ("S", "D"):
                continue
            for reg in l2n.shapes_of_terminal(tr).values():
                for p in reg.each():
                    key = str(p)
                    if key in seen:
                        continue
                    seen.add(key)
                    polys.append([(pt.x * dbu, pt.y * dbu) for pt in p.each_point_hull()])
        if not polys:
            raise ValueError(f"{lvsdb}: net {n} touches no diffusion")
        out[n] = polys
    return out


def spacing(lvsdb: Path | str, nodes: list[str], cell: str | None = None) -> dict[tuple[str, str], float]:
    """{(a, b): shortest diffusion-to-diffusion distance in um} for every pair of `nodes`."""
    diff = diffusions(lvsdb, nodes, cell)
    out = {}
    for a, b in itertools.combinations(nodes, 2):
        out[(a, b)] = round(min(_poly_dist(p, q) for p in diff[a] for q in diff[b]), 3)
    return out
