"""Stage 3: the cell router. A grid of Metal2 nodes (vertical, one column per 0.48 um track) and Metal3
nodes (horizontal, one per 0.42 um track) over the whole row; Via2 joins them at every grid point, Via1
drops onto a terminal's Metal1 bar on the tracks the bar may reach. Spacing is part of the grid: a Metal2
node keeps other nets off the nodes just above and below it (two vias 0.42 apart break M2.b), a Metal3
node keeps other nets off the nodes just left and right (M3.b between line ends); Metal2 pieces of one
node (a Via1 stacked on a Via2) are lengthened to the M2 area rule on a free neighbour node.
Nets are routed one by one as trees (shortest path from the tree to the nearest unreached terminal);
overlaps are negotiated away (PathFinder: present and history congestion costs) until no node is shared.
When that does not converge the router raises RouteError naming the contested nodes; it never returns
a routing with a conflict.
"""
from __future__ import annotations

import heapq
from dataclasses import dataclass, field


class RouteError(RuntimeError):
    """The row cannot be routed with the given placement. `contested`: grid nodes still shared."""

    def __init__(self, msg: str, contested=()):
        super().__init__(msg)
        self.contested = list(contested)


@dataclass(frozen=True)
class Term:
    net: str
    col: int
    slot: str            # 'b' (NMOS row), 't' (PMOS row) or 'bt' (both rows, joined on Metal1)
    lo: int              # lowest track the Via1 may take
    hi: int              # highest track
    pref: int            # track nearest the terminal's own Metal1 (least Metal1 extension)


M2, M3 = 0, 1


@dataclass
class NetRoute:
    nodes: set = field(default_factory=set)          # (layer, col, track)
    edges: set = field(default_factory=set)          # frozenset of two nodes
    v1: dict = field(default_factory=dict)           # Term -> track
    m2_ext: dict = field(default_factory=dict)       # (col, track) single-node M2 -> neighbour track


@dataclass
class Routing:
    nets: dict[str, NetRoute]
    ncols: int
    ntracks: int

    def m2_owner(self) -> dict[tuple[int, int], str]:
        own = {}
        for n, r in self.nets.items():
            for (lay, c, t) in r.nodes:
                if lay == M2:
                    own[c, t] = n
            for (c, t), t2 in r.m2_ext.items():
                own[c, t2] = n
        return own


def _claims(node, ncols, ntracks):
    lay, c, t = node
    if lay == M2:
        return [(M2, c, t + d) for d in (-1, 1) if 0 <= t + d < ntracks]
    return [(M3, c + d, t) for d in (-1, 1) if 0 <= c + d < ncols]


def route(terms: list[Term], ncols: int, ntracks: int, iterations: int = 60, blocked=frozenset(),
          pres_growth: float = 1.6, hist_step: float = 1.0, stall_rounds: int = 15) -> Routing:
    by_net: dict[str, list[Term]] = {}
    for t in terms:
        by_net.setdefault(t.net, []).append(t)
    nets = sorted((n for n, ts in by_net.items() if len(ts) > 1), key=lambda n: (-len(by_net[n]), n))
    for n in nets:
        if len({t.col for t in by_net[n]}) != len(by_net[n]):
            raise RouteError(f"net {n} has two terminals in one column; they should be joined on Metal1")
    hist: dict = {}
    routes: dict[str, NetRoute] = {}
    users: dict = {}        # node -> set of nets using it
    claimed: dict = {}      # node -> set of nets claiming it (spacing)

    def add(net, r: NetRoute, sign: int):
        for nd in r.nodes:
            s = users.setdefault(nd, set())
            (s.add if sign > 0 else s.discard)(net)
            for cl in _claims(nd, ncols, ntracks):
                s2 = claimed.setdefault(cl, set())
                (s2.add if sign > 0 else s2.discard)(net)
        for (c, t), t2 in r.m2_ext.items():
            nd = (M2, c, t2)
            s = users.setdefault(nd, set())
            (s.add if sign > 0 else s.discard)(net)
            for cl in _claims(nd, ncols, ntracks):
                s2 = claimed.setdefault(cl, set())
                (s2.add if sign > 0 else s2.discard)(net)

    def congestion(net, nd) -> int:
        u = users.get(nd, ())
        c = claimed.get(nd, ())
        return sum(1 for x in u if x != net) + sum(1 for x in c if x != net)

    def neighbours(nd):
        lay, c, t = nd
        if lay == M2:
            for d in (-1, 1):
                if 0 <= t + d < ntracks:
                    yield (M2, c, t + d), 1.0
            yield (M3, c, t), 2.0
        else:
            for d in (-1, 1):
                if 0 <= c + d < ncols:
                    yield (M3, c + d, t), 1.0
            yield (M2, c, t), 2.0

    def route_net(net: str, pres: float) -> NetRoute:
        ts = sorted(by_net[net], key=lambda t: t.col)
        r = NetRoute()

        cost: dict = {}      # hist, users and claims do not change while this net is routed

        def node_cost(nd):
            c = cost.get(nd)
            if c is None:
                c = cost[nd] = (1.0 + hist.get(nd, 0.0)) * (1.0 + pres * congestion(net, nd))
            return c

        def access(t: Term):
            return {(M2, t.col, k): 0.3 * abs(k - t.pref) for k in range(t.lo, t.hi + 1) if (M2, t.col, k) not in blocked}

        first = ts[0]
        # Dijkstra over states (node, stacked): stacked = this Metal2 node was entered through a Via
        # (Via1 from the terminal's bar, or Via2 from Metal3), so it may not take the other via as well:
        # every Metal2 piece then spans two nodes at least (the M2 area rule, Mn.d).
        src = {(nd, True): node_cost(nd) + c for nd, c in access(first).items()}
        remaining = ts[1:]
        tree_from_first = True
        while remaining:
            targets = {}
            for t in remaining:
                for nd, c in access(t).items():
                    targets.setdefault(nd, []).append((t, c))
            if not targets:
                raise RouteError(f"net {net}: terminals {remaining} have no free access track")
            dist, prev = {}, {}
            heap = [(c, st) for st, c in src.items()]
            heapq.heapify(heap)
            for c, st in heap:
                dist[st] = min(dist.get(st, 1e18), c)
            hit = None
            while heap:
                d, st = heapq.heappop(heap)
                if d > dist.get(st, 1e18):
                    continue
                nd, stacked = st
                if nd in targets and not stacked:
                    t, c = min(targets[nd], key=lambda x: x[1])
                    hit = (st, t)
                    break
                for nb, w in neighbours(nd):
                    if nb in blocked:
                        continue
                    via = nb[0] != nd[0]
                    if via and stacked:
                        continue
                    st2 = (nb, via and nb[0] == M2)
                    d2 = d + w * node_cost(nb)
                    if d2 < dist.get(st2, 1e18):
                        dist[st2] = d2
                        prev[st2] = st
                        heapq.heappush(heap, (d2, st2))
            if hit is None:
                raise RouteError(f"net {net}: terminals {[(t.col, t.slot) for t in remaining]} cannot be reached")
            st, t = hit
            r.v1[t] = st[0][2]
            path = [st]
            while path[-1] in prev:
                path.append(prev[path[-1]])
            nodes = [x[0] for x in path]
            if tree_from_first:
                r.v1[first] = nodes[-1][2]
                tree_from_first = False
            for a_, b_ in zip(nodes, nodes[1:]):
                r.edges.add(frozenset((a_, b_)))
            r.nodes.update(nodes)
            remaining.remove(t)
            # terminals the tree now crosses on their access tracks take a Via1 for free, where the
            # tree's Metal2 there continues vertically (no Via1 stacked on a lone Via2)
            for u in list(remaining):
                for k in range(u.lo, u.hi + 1):
                    nd = (M2, u.col, k)
                    if nd in r.nodes and ((M2, u.col, k - 1) in r.nodes or (M2, u.col, k + 1) in r.nodes):
                        r.v1[u] = k
                        remaining.remove(u)
                        break
            src = {(x, False): 0.0 for x in r.nodes}
        return r

    def fix_single_m2(net: str, r: NetRoute) -> list:
        """Single-node Metal2 pieces (Via1 on Via2) need a second node for the M2 area rule."""
        bad = []
        r.m2_ext.clear()
        m2 = {(c, t) for (lay, c, t) in r.nodes if lay == M2}
        for (c, t) in sorted(m2):
            if (c, t - 1) in m2 or (c, t + 1) in m2:
                continue
            for d in (-1, 1):
                k = t + d
                nd = (M2, c, k)
                if 0 <= k < ntracks and congestion(net, nd) == 0 and nd not in blocked:
                    r.m2_ext[(c, t)] = k
                    break
            else:
                bad.append((M2, c, t))
        return bad

    pres = 0.5
    best, stall = None, 0
    for it in range(iterations):
        for net in nets:
            if net in routes:
                add(net, routes[net], -1)
            routes[net] = route_net(net, pres)
            add(net, routes[net], +1)
        over = set()
        for net in nets:
            add(net, routes[net], -1)
            over.update(fix_single_m2(net, routes[net]))
            add(net, routes[net], +1)
        for nd, s in users.items():
            if len(s) > 1 or (s and any(x not in s for x in claimed.get(nd, ()))):
                over.add(nd)
        if not over:
            return Routing(routes, ncols, ntracks)
        for nd in over:
            hist[nd] = hist.get(nd, 0.0) + hist_step
        pres *= pres_growth
        if best is None or len(over) < best:
            best, stall = len(over), 0
        else:
            stall += 1
            if stall >= stall_rounds:
                break
    raise RouteError(f"{len(nets)} nets: {len(over)} grid nodes still contested after {it + 1} "
                     f"rounds, e.g. {sorted(over)[:4]}", sorted(over))


def check(routing: Routing) -> list[str]:
    """Independent check of a routing's grid rules (used by the tests on every cell): no grid node in two
    nets, no node of one net on a spacing neighbour of another net's node (Metal2 above/below, Metal3
    left/right), every Metal2 piece at least two nodes long, every Via1 on a Metal2 node of its net.
    Returns the violations found (empty when clean)."""
    bad = []
    own: dict = {}
    for net, r in routing.nets.items():
        nodes = set(r.nodes) | {(M2, c, k) for (c, _), k in r.m2_ext.items()}
        for nd in nodes:
            if nd in own and own[nd] != net:
                bad.append(f"node {nd} in {own[nd]} and {net}")
            own[nd] = net
        for t, k in r.v1.items():
            if (M2, t.col, k) not in nodes:
                bad.append(f"{net}: Via1 at column {t.col} track {k} has no Metal2")
        m2 = {(c, k) for (lay, c, k) in nodes if lay == M2}
        for c, k in m2:
            if (c, k - 1) not in m2 and (c, k + 1) not in m2:
                bad.append(f"{net}: one-node Metal2 at column {c} track {k}")
    for nd, net in own.items():
        for cl in _claims(nd, routing.ncols, routing.ntracks):
            if cl in own and own[cl] != net:
                bad.append(f"{net} at {nd} too close to {own[cl]} at {cl}")
    return bad
