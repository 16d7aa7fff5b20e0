"""Stage 2: placement. MOS devices become diffusion-sharing chains (Euler trails over the S/D nets),
chains are laid left to right in the NMOS row and the PMOS row of one template row, every element on
its own 0.48 um column (an S/D contact column or a gate column), so every terminal sits on a Metal2
track. A small seeded annealer orders and flips the chains to shorten the nets the router must carry.
"""
from __future__ import annotations

import math
import random
from dataclasses import dataclass, field

from .netlist import POWER, Circuit, Device

FIRST_COL = 1          # column 0 lies over the ring side at the cell edge (x_dev_min)


@dataclass(frozen=True)
class Elem:
    """One column of one row: 'sd' (contacted source/drain node), 'gate', 'pin', or 'gap' (a column
    inserted inside a chain to give the router room: the Activ runs on under it, nothing else)."""
    kind: str
    net: str
    devs: tuple[Device, ...] = ()     # for 'sd': the devices on either side; for 'gate': the device


@dataclass
class Chain:
    devs: list[Device]
    nodes: list[str]                  # len(devs) + 1 S/D nets along the chain

    def flipped(self) -> "Chain":
        return Chain(self.devs[::-1], self.nodes[::-1])


def sd_counts(c: Circuit) -> dict[str, int]:
    n: dict[str, int] = {}
    for d in c.devices:
        for x in (d.d, d.s):
            n[x] = n.get(x, 0) + 1
    return n


def floating_ok(c: Circuit):
    """Predicate: may the node between devices a and b in a chain go without a contact?
    Only a pure series node (two S/D terminals in the circuit, no gate, no pin, not power) between
    two devices of the same width (so the Activ is one rectangle)."""
    counts = sd_counts(c)
    gates = {d.g for d in c.devices}
    pins = set(c.pins)

    def ok(net: str, a: Device, b: Device) -> bool:
        return (net not in POWER and net not in pins and net not in gates and counts.get(net) == 2
                and abs(a.w - b.w) < 1e-9 and abs(a.l - b.l) < 1e-9)
    return ok


def make_chains(devs: list[Device], rng: random.Random) -> list[Chain]:
    """Greedy Euler-trail cover of the S/D graph (nets are vertices, devices edges), randomised by rng."""
    unused = list(devs)
    rng.shuffle(unused)
    chains: list[Chain] = []
    while unused:
        deg: dict[str, int] = {}
        for d in unused:
            for x in (d.d, d.s):
                deg[x] = deg.get(x, 0) + 1
        odd = sorted(n for n, k in deg.items() if k % 2)
        nonpower_odd = [n for n in odd if n not in POWER]
        start = rng.choice(nonpower_odd or odd or sorted(deg))
        node, ch_devs, ch_nodes = start, [], [start]
        while True:
            cand = [d for d in unused if node in (d.d, d.s)]
            if not cand:
                break
            # prefer continuing through a series node (degree 2), then a non-power net
            cand.sort(key=lambda d: (deg.get(d.other(node), 0) % 2 == 0 and d.other(node) in POWER, rng.random()))
            d = cand[0]
            unused.remove(d)
            deg[node] -= 1
            node = d.other(node)
            deg[node] -= 1
            ch_devs.append(d)
            ch_nodes.append(node)
        chains.append(Chain(ch_devs, ch_nodes))
    return chains


def chain_elems(ch: Chain, floating) -> list[Elem]:
    out = [Elem("sd", ch.nodes[0], (ch.devs[0],))]
    for i, d in enumerate(ch.devs):
        out.append(Elem("gate", d.g, (d,)))
        n = ch.nodes[i + 1]
        if i + 1 < len(ch.devs):
            nxt = ch.devs[i + 1]
            if not floating(n, d, nxt):
                out.append(Elem("sd", n, (d, nxt)))
        else:
            out.append(Elem("sd", n, (d,)))
    return out


@dataclass
class Row:
    """Ordered items of one row: Chain or ('pin', net)."""
    items: list = field(default_factory=list)

    def elems(self, floating) -> list[Elem | None]:
        cols: list[Elem | None] = []
        prev_chain = False
        for it in self.items:
            if isinstance(it, Chain):
                if prev_chain:
                    cols.append(None)          # diffusion break (Act.b between the two Activs)
                cols += chain_elems(it, floating)
                prev_chain = True
            else:
                cols.append(Elem("pin", it[1]))
                prev_chain = False
        return cols


@dataclass
class Placement:
    bottom: list[Elem | None]         # NMOS row, from FIRST_COL
    top: list[Elem | None]            # PMOS row

    @property
    def ncols(self) -> int:
        return max(len(self.bottom), len(self.top))

    def column(self, i: int) -> tuple[Elem | None, Elem | None]:
        b = self.bottom[i] if i < len(self.bottom) else None
        t = self.top[i] if i < len(self.top) else None
        return b, t


GAP = Elem("gap", "")


def insert_column(p: Placement, j: int) -> Placement:
    """A free column before column j: inside a chain it is a gap (the Activ stretches across it),
    elsewhere an empty column."""
    rows = []
    for row in (p.bottom, p.top):
        row = list(row) + [None] * (p.ncols - len(row))
        a = row[j - 1] if j > 0 else None
        b = row[j] if j < len(row) else None
        inside = a is not None and b is not None and a.kind in ("sd", "gate", "gap") and b.kind in ("sd", "gate", "gap")
        rows.append(row[:j] + [GAP if inside else None] + row[j:])
    return Placement(rows[0], rows[1])


def net_columns(p: Placement) -> dict[str, list[int]]:
    cols: dict[str, set[int]] = {}
    for i in range(p.ncols):
        for e in p.column(i):
            if e is not None and e.kind != "gap" and e.net not in POWER:
                cols.setdefault(e.net, set()).add(i)
    return {n: sorted(v) for n, v in cols.items()}


def tap_capable(p: Placement, i: int) -> bool:
    """A column may carry contacts on the middle tap strips: no gate pad in it and no net crossing
    between the rows on Metal1 (build.py draws the taps and keeps that column's bars short)."""
    b, t = p.column(i)
    if (b is not None and b.kind == "gate") or (t is not None and t.kind == "gate"):
        return False
    b = None if b is not None and b.kind == "gap" else b
    t = None if t is not None and t.kind == "gap" else t
    return not (b is not None and t is not None and b.net == t.net)


def choose_taps(p: Placement, x_of, width: float, edge_reach: float, pitch: float) -> list[int] | None:
    """Fewest tap columns so that every point of the middle strips lies within reach of a contact:
    the first within edge_reach of the left edge, then at most `pitch` apart, the last within edge_reach
    of the right edge. None when the candidate columns cannot do it; [] when the cell is narrow enough."""
    if width <= 2 * edge_reach:
        return []
    cand = [i for i in range(p.ncols) if tap_capable(p, i)]
    out, reach = [], edge_reach           # x up to which the strip is covered
    while reach < width - 1e-9:
        # farthest candidate whose left reach joins the covered part
        ok = [i for i in cand if x_of(i) - pitch / 2 <= reach + 1e-9 and (not out or i > out[-1])]
        if not ok:
            return None
        i = max(ok, key=x_of)
        if out and x_of(i) <= x_of(out[-1]):
            return None
        out.append(i)
        reach = x_of(i) + pitch / 2
        if width - x_of(i) <= edge_reach:
            break
    return out


TAP_REACH = None   # set by build.py: (x_of, width_of, edge_reach, pitch)


def cost(p: Placement) -> float:
    """Width first, then total net span, then peak channel density (nets crossing a column)."""
    nc = net_columns(p)
    spans = [(v[0], v[-1]) for v in nc.values() if len(v) > 1]
    hpwl = sum(b - a for a, b in spans)
    dens = [0] * (p.ncols + 1)
    for a, b in spans:
        for i in range(a, b + 1):
            dens[i] += 1
    # columns where the two rows hold different routed nets cost vertical room
    clash = 0
    for i in range(p.ncols):
        b, t = p.column(i)
        if b is not None and t is not None and b.net != t.net and b.net not in POWER and t.net not in POWER:
            clash += 1
    taps = 0.0
    if TAP_REACH is not None:
        x_of, width_of, reach, pitch = TAP_REACH
        if choose_taps(p, x_of, width_of(p.ncols), reach, pitch) is None:
            taps = 200.0
    return 20.0 * p.ncols + hpwl + 8.0 * max(dens) + 2.0 * clash + taps


def anneal(c: Circuit, seed: int, pins_in_row: list[str] = (), iters: int = 4000,
           groups: list[str] | None = None) -> Placement:
    """Seeded simulated annealing over chain order and orientation in both rows.

    groups: regular expressions on device names; devices of group k are placed in the k-th x region
    (left to right; a device goes to the first group it matches, unmatched ones to a last group), so a
    large cell made of sub-blocks (the flip-flop's master and slave) keeps each block's nets local."""
    import re
    rng = random.Random(seed)
    floating = floating_ok(c)
    pats = [re.compile(g) for g in (groups or [])]

    def group_of(d: Device) -> int:
        return next((k for k, pt in enumerate(pats) if pt.search(d.name)), len(pats))

    ngroups = len(pats) + 1
    rows: dict[tuple[str, int], Row] = {}
    for k in range(ngroups):
        for kind in ("n", "p"):
            devs = [d for d in c.devices if d.kind == kind and group_of(d) == k]
            rows[kind, k] = Row(make_chains(devs, rng))
    for net in pins_in_row:
        r = rows["n", 0]
        r.items.insert(rng.randrange(len(r.items) + 1), ("pin", net))
    keys = [k for k in rows if rows[k].items]

    def place() -> Placement:
        bottom: list[Elem | None] = []
        top: list[Elem | None] = []
        for k in range(ngroups):
            b, t = rows["n", k].elems(floating), rows["p", k].elems(floating)
            if not b and not t:
                continue
            if bottom:
                bottom.append(None)
                top.append(None)
            n = max(len(b), len(t))
            bottom += b + [None] * (n - len(b))
            top += t + [None] * (n - len(t))
        while bottom and bottom[-1] is None and top[-1] is None:
            bottom.pop()
            top.pop()
        return Placement(bottom, top)

    cur = cost(place())
    best, best_p = cur, place()
    t0 = 6.0
    for it in range(iters):
        temp = t0 * (1 - it / iters) + 0.05
        key = rng.choice(keys)
        items = rows[key].items
        old = list(items)
        mv = rng.random()
        if mv < 0.4 and len(items) > 1:
            i, j = rng.sample(range(len(items)), 2)
            items[i], items[j] = items[j], items[i]
        elif mv < 0.7:
            i = rng.randrange(len(items))
            if isinstance(items[i], Chain):
                items[i] = items[i].flipped()
        elif len(items) > 1:
            i = rng.randrange(len(items))
            it_ = items.pop(i)
            items.insert(rng.randrange(len(items) + 1), it_)
        new = cost(place())
        if new <= cur or rng.random() < math.exp((cur - new) / temp):
            cur = new
            if new < best:
                best, best_p = new, place()
        else:
            rows[key].items[:] = old
    return best_p
