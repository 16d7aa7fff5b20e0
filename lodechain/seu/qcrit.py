"""Critical charge by bisection, per struck node, both stored values.

Two thresholds per node (issue 6): the least charge that flips the struck node (it crosses VDD/2 during
the pulse) and the least charge that corrupts Q (class F). Geometric bisection between Q_LO and Q_HI
until hi/lo <= RATIO; all chains of one (cell, corner, pulse) advance together, one ngspice run per
step (every chain is one copy of the cell in the deck). A threshold above Q_HI is reported as None.
"""
from __future__ import annotations

import math
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

from .sweep import BATCH, Case, references, run_batch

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


def _run(path, name, nodes, cases, refs):
    out = []
    for k in range(0, len(cases), BATCH):
        out += run_batch(path, name, nodes, cases[k:k + BATCH], refs)
    return out


def bisect(path: str, name: str, nodes: list[str], corner: str, pulse: str) -> list[Chain]:
    chains = [Chain(n, v, w) for n in nodes for v in (0, 1) for w in ("flip", "corrupt")]
    refs = references(path, name, nodes, corner)
    # first: the upper bound itself
    cases = [Case(name, corner, c.value, (c.node,), pulse, Q_HI) for c in chains]
    for c, r in zip(chains, _run(path, name, nodes, cases, refs)):
        c.hit_hi = _hit(c, r)
    while True:
        todo = [c for c in chains if not c.done]
        if not todo:
            return chains
        mids = [math.sqrt(c.lo * c.hi) for c in todo]
        cases = [Case(name, corner, c.value, (c.node,), pulse, q) for c, q in zip(todo, mids)]
        for c, q, r in zip(todo, mids, _run(path, name, nodes, cases, refs)):
            if _hit(c, r):
                c.hi = q
            else:
                c.lo = q


def qcrit_table(targets: list[tuple[str, str, list[str]]], corners=("tt", "ss"), pulses=("paper", "slow130"),
                jobs: int | None = None) -> list[dict]:
    """targets: (netlist path, cell name, nodes). Rows: cell corner pulse node stored flip_fC corrupt_fC."""
    work = [(p, n, nodes, k, pl) for p, n, nodes in targets for k in corners for pl in pulses]
    rows = []
    with ProcessPoolExecutor(max_workers=jobs or os.cpu_count()) as ex:
        futs = [(w, ex.submit(bisect, *w)) for w in work]
        for (p, n, nodes, k, pl), f in futs:
            got = {(c.node, c.value, c.what): c.value_fc for c in f.result()}
            for node in nodes:
                for v in (0, 1):
                    rows.append({"cell": n, "corner": k, "pulse": pl, "node": node, "stored": v,
                                 "flip_fC": got[(node, v, "flip")], "corrupt_fC": got[(node, v, "corrupt")]})
    return rows
