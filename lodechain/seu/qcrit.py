"""Critical charge by bisection, per struck node, both stored values.

Two thresholds per node (issue 6): the least charge that flips the struck node (it crosses VDD/2 during
the pulse) and the least charge that corrupts Q (class F). Geometric bisection between Q_LO and Q_HI
until hi/lo <= RATIO; every chain (cell, corner, pulse, node, stored value, criterion) is one task of
the process pool, one ngspice run per step. A threshold above Q_HI is reported as None.
"""
from __future__ import annotations

import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

from ..jobs import usable_cores
from .sweep import Case, references, run_batch

Q_LO = 0.1e-15
Q_HI = 1000e-15
RATIO = 1.03


@dataclass
class Chain:
    node: str
    value: int
    what: str          # "flip" or "corrupt"
    lo: float = Q_LO
    hi: float = Q_HI
    hit_hi: bool | None = None   # whether Q_HI itself meets the criterion

    @property
    def done(self) -> bool:
        return self.hit_hi is False or self.hi / self.lo <= RATIO

    @property
    def value_fc(self):
        return None if self.hit_hi is False else round(self.hi * 1e15, 2)


def _hit(chain: Chain, r) -> bool:
    if chain.what == "flip":
        return all(r.struck_flipped.values())
    return r.cls == "F"


def bisect_chain(path: str, name: str, nodes: list[str], corner: str, pulse: str, chain: Chain,
                 refs: dict) -> Chain:
    """Bisect one chain (one ngspice run per step; chains run in parallel, one per worker)."""
    def hit(q):
        case = Case(name, corner, chain.value, (chain.node,), pulse, q)
        return _hit(chain, run_batch(path, name, nodes, [case], refs)[0])
    chain.hit_hi = hit(chain.hi)
    while not chain.done:
        q = math.sqrt(chain.lo * chain.hi)
        if hit(q):
            chain.hi = q
        else:
            chain.lo = q
    return chain


def qcrit_table(targets: list[tuple[str, str, list[str]]], corners=("tt", "ss"), pulses=("paper", "slow130"),
                jobs: int | None = None) -> list[dict]:
    """targets: (netlist path, cell name, nodes). Rows: cell corner pulse node stored flip_fC corrupt_fC."""
    work = [(p, n, nodes, k, pl) for p, n, nodes in targets for k in corners for pl in pulses]
    rows = []
    with ProcessPoolExecutor(max_workers=jobs or usable_cores()) as ex:
        rf = {(p, n, k): ex.submit(references, p, n, nodes, k) for p, n, nodes in targets for k in corners}
        refs = {key: f.result() for key, f in rf.items()}
        futs = []
        for p, n, nodes, k, pl in work:
            for c in (Chain(nd, v, w) for nd in nodes for v in (0, 1) for w in ("flip", "corrupt")):
                futs.append(((n, k, pl), ex.submit(bisect_chain, p, n, nodes, k, pl, c, refs[(p, n, k)])))
        got = {}
        for key, f in futs:
            c = f.result()
            got[key + (c.node, c.value, c.what)] = c.value_fc
    for p, n, nodes, k, pl in work:
        for node in nodes:
            for v in (0, 1):
                rows.append({"cell": n, "corner": k, "pulse": pl, "node": node, "stored": v,
                             "flip_fC": got[(n, k, pl, node, v, "flip")],
                             "corrupt_fC": got[(n, k, pl, node, v, "corrupt")]})
    return rows
