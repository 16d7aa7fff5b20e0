"""Stages 4-5 of the netlist-driven builder: terminals, routing, pins and drawing in one template row.

Column grid: every element (S/D contact column, gate, pin) sits on a Metal2 track x = 0.24 + 0.48k.
Vertical plan of a column (y in Metal1/3 tracks of 0.42 um):
  NMOS row: devices bottom-aligned at the template's n_bot; gate contacts on N_GATE_TRACK above them;
            the NMOS terminal's Metal1 bar may carry its Via1 on tracks BOTTOM_TRACKS.
  PMOS row: devices top-aligned at p_top; gate contacts on P_GATE_TRACK below them; Via1 on TOP_TRACKS.
A net in both rows of one column is joined by one Metal1 bar. Power S/D columns run Metal1 to the rails.
Routed nets: Via1 + Metal2 stub + Via2 + Metal3 trunk (route.py). Metal4 and up stay free.
"""
from __future__ import annotations

import random
from dataclasses import dataclass
from functools import lru_cache

from ...geometry import Box, Cell
from ...primitives import contact_row
from ...rules import RuleError, rule, snap
from ...template import RAIL_W, ROW_H, TRACK_PITCH_Y, TRACKS_PER_ROW, m1_track_y, m2_track_x, template
from ..frame import frame
from .netlist import POWER, Circuit, NetlistError, split_wide
from . import place as _place
from .place import FIRST_COL, Elem, Placement, anneal, choose_taps, insert_column, net_columns
from .route import M2, M3, RouteError, Routing, Term, route

N_GATE_TRACK = 4       # NMOS gate contacts (design choice; limits NMOS W, checked below)
P_GATE_TRACK = 8       # PMOS gate contacts
MID_TRACK = 6          # no Via1 here: separates the NMOS-row and PMOS-row Metal1 bars
ATTEMPTS = 12          # placement seeds tried before giving up
MAX_RELIEF = 6         # free columns the router may ask for (at its most contested column) per placement


@dataclass(frozen=True)
class Geom:
    bar_w: float        # Metal1 bar width: Via1 + 2 V1.c
    v1_pad: float       # Metal1 beyond a Via1 centre along the bar: V1.a/2 + V1.c1
    m2_w: float
    m2_pad: float       # Metal2 beyond a via centre along the stub: V1.a/2 + endcap
    m2_min_len: float   # M2 area (Mn.d) / width
    m3_w: float
    m3_end: float
    m1_min_len: float
    cont_half: float    # Cont.a/2 + Cnt.c: Activ beyond a contact column centre
    pad: float          # poly pad side: Cont + 2 Cnt.d
    y_ng: float
    y_pg: float
    wn_max: float
    wp_max: float
    bottom: tuple[int, int]
    top: tuple[int, int]


@lru_cache(maxsize=None)
def geom() -> Geom:
    t = template()
    y_ng, y_pg = m1_track_y(N_GATE_TRACK), m1_track_y(P_GATE_TRACK)
    v1_pad = rule("V1_a") / 2 + rule("V1_c1")
    bar_w = max(rule("M1_a"), rule("V1_a") + 2 * rule("V1_c"))
    # gate contact must clear the Activ (Cnt.e) and its poly pad the tap strips (Gat.d)
    wn_max = snap(y_ng - rule("Cnt_a") / 2 - rule("Cnt_e") - t.n_bot, "down")
    wp_max = snap(t.p_top - (y_pg + rule("Cnt_a") / 2 + rule("Cnt_e")), "down")
    pad = rule("Cnt_a") + 2 * rule("Cnt_d")
    if y_ng + pad / 2 + rule("Gat_d") > t.ptap_mid_bot + 1e-9:
        raise RuleError("NMOS gate pad too close to the ptap strip (Gat.d)")
    if y_pg - pad / 2 - rule("Gat_d") < t.ntap_mid_top - 1e-9:
        raise RuleError("PMOS gate pad too close to the ntap strip (Gat.d)")
    # Via1 tracks: Metal1 clears the rails (M1.b) and the other row's bars across MID_TRACK (M1.b)
    lo = next(k for k in range(TRACKS_PER_ROW) if m1_track_y(k) - v1_pad >= RAIL_W / 2 + rule("M1_b") - 1e-9)
    hi = max(k for k in range(TRACKS_PER_ROW) if m1_track_y(k) + v1_pad <= ROW_H - RAIL_W / 2 - rule("M1_b") + 1e-9)
    if 2 * TRACK_PITCH_Y - 2 * v1_pad < rule("M1_b"):
        raise RuleError("Metal1 bars across MID_TRACK closer than M1.b")
    m2_w = max(rule("Mn_a"), rule("V1_a") + 2 * rule("Mn_c"), rule("Vn_a") + 2 * rule("Vn_c"))
    m2_pad = max(rule("V1_a") / 2 + rule("Vn_c1"), rule("Vn_a") / 2 + rule("Vn_c1"))
    if m2_track_x(1) - m2_track_x(0) - m2_w < rule("Mn_b"):
        raise RuleError("Metal2 stubs on neighbouring tracks closer than M2.b")
    if 2 * rule("Cnt_a") / 2 + 0 > m2_track_x(1) - m2_track_x(0):
        raise RuleError("column pitch")
    return Geom(
        bar_w=bar_w, v1_pad=v1_pad, m2_w=m2_w, m2_pad=m2_pad,
        m2_min_len=snap(rule("Mn_d") / m2_w, "up"),
        m3_w=max(rule("Mn_a"), rule("Vn_a") + 2 * rule("Vn_c")), m3_end=rule("Vn_a") / 2 + rule("Vn_c1"),
        m1_min_len=snap(rule("M1_d") / bar_w, "up"),
        cont_half=rule("Cnt_a") / 2 + rule("Cnt_c"), pad=pad, y_ng=y_ng, y_pg=y_pg,
        wn_max=wn_max, wp_max=wp_max, bottom=(lo, MID_TRACK - 1), top=(MID_TRACK + 1, hi))


def tap_geometry() -> dict:
    """Contacts on the middle ptap/ntap strips (LU.c/LU.d: tie Activ at most 6 um beyond a Cont).
    The strip Activ grows toward the device bands around the contact (Cnt.c); the contact's Metal1 is a
    square of the M1 area; the column's NMOS/PMOS bars then stop at the tracks that keep M1.b to it."""
    t, g = template(), geom()
    a, c = rule("Cnt_a"), rule("Cnt_c")
    p_act = (snap(t.ptap_mid_top - a - 2 * c), t.ptap_mid_top)           # grows down only (NW.f above)
    n_act = (t.ntap_mid_bot, snap(t.ntap_mid_bot + a + 2 * c))           # grows up only (NW.e below)
    side = snap(max(a + 2 * c, (rule("M1_d") ** 0.5)), "up") + 2 * 0.005  # M1 square, area > M1.d
    p_y = (p_act[0] + p_act[1]) / 2
    n_y = (n_act[0] + n_act[1]) / 2
    if p_act[0] - rule("Gat_d") < g.y_ng + g.pad / 2 - 1e-9 or n_act[1] + rule("Gat_d") > g.y_pg - g.pad / 2 + 1e-9:
        raise RuleError("tap contact Activ too close to a gate pad (Gat.d)")
    if n_act[1] + rule("pSD_d1") > t.psd_band_bot + 1e-9:
        raise RuleError("ntap contact Activ too close to the PMOS pSD band (pSD.d1)")
    bot_hi = max(k for k in range(TRACKS_PER_ROW) if m1_track_y(k) + g.v1_pad + rule("M1_b") <= p_y - side / 2 + 1e-9)
    top_lo = min(k for k in range(TRACKS_PER_ROW) if m1_track_y(k) - g.v1_pad - rule("M1_b") >= n_y + side / 2 - 1e-9)
    # strip length covered from each cell edge by the rail-strip contacts (measured: 3.2 um for ntap)
    reach = rule("LU_d") - max(p_y, ROW_H - n_y)
    return dict(p_act=p_act, n_act=n_act, p_y=p_y, n_y=n_y, side=side, bot_hi=bot_hi, top_lo=top_lo,
                reach=reach, pitch=2 * rule("LU_d") - 1.0)


def edge_blocked(ncols: int) -> frozenset:
    """Grid nodes whose via pads would come within M2.b/2 of the row edge: a mirrored row above or below
    puts its own Metal2 the same distance from the shared edge."""
    g = geom()
    bad = [k for k in range(TRACKS_PER_ROW)
           if m1_track_y(k) - g.m2_pad < rule("Mn_b") / 2 - 1e-9 or m1_track_y(k) + g.m2_pad > ROW_H - rule("Mn_b") / 2 + 1e-9]
    return frozenset((lay, c, k) for k in bad for c in range(ncols) for lay in (M2, M3))


def cell_width(ncols: int) -> float:
    from ...template import SITE_W
    return (FIRST_COL + ncols + 1) * SITE_W


def col_x(i: int) -> float:
    """x of placement column i (FIRST_COL offset applied)."""
    return m2_track_x(FIRST_COL + i)


def _wmin(e: Elem) -> float:
    return min(d.w for d in e.devs)


def natural(e: Elem, row: str) -> tuple[float, float]:
    """Metal1 extent a row element needs before routing (contacts + endcaps, gate pad, pin)."""
    g, t = geom(), template()
    c, a = rule("Cnt_c"), rule("Cnt_a")
    if e.kind == "sd":
        w = _wmin(e)
        y0, y1 = (t.n_bot, t.n_bot + w) if row == "b" else (t.p_top - w, t.p_top)
        # the contact row's real extent (contact_row centres an integer number of contacts)
        n = max(1, int((w - 2 * c + rule("Cnt_b")) / (a + rule("Cnt_b")) + 1e-6))
        span = n * a + (n - 1) * rule("Cnt_b")
        cy0 = snap((y0 + y1 - span) / 2, "down")
        lo, hi = cy0 - rule("M1_c1"), cy0 + span + rule("M1_c1")
    elif e.kind == "gate":
        yc = g.y_ng if row == "b" else g.y_pg
        half = max(a / 2 + rule("M1_c1"), g.m1_min_len / 2)
        lo, hi = yc - half, yc + half
    elif e.kind == "pin":
        r = g.bottom if row == "b" else g.top
        # clear of the middle, so a tap column's contacts keep M1.b (tap_geometry)
        tg = tap_geometry()
        k0, k1 = (r[0], min(r[1], tg["bot_hi"])) if row == "b" else (max(r[0], tg["top_lo"]), r[1])
        lo, hi = m1_track_y(k0) - g.v1_pad, m1_track_y(k1) + g.v1_pad
    else:
        raise ValueError(e.kind)
    return snap(lo, "down"), snap(hi, "up")


def terminals(p: Placement, taps: list[int] = ()) -> list[Term]:
    g = geom()
    terms = []
    tg = tap_geometry()

    def pref(e: Elem, row: str, lo: int, hi: int) -> int:
        y = sum(natural(e, row)) / 2
        return min(max(round((y - m1_track_y(0)) / TRACK_PITCH_Y), lo), hi)

    for i in range(p.ncols):
        b, t = (None if e is not None and e.kind == "gap" else e for e in p.column(i))
        if b is not None and b.net == "VDD" or t is not None and t.net == "VSS":
            raise NetlistError(f"column {i}: NMOS on VDD / PMOS on VSS needs routed power, not supported")
        if b is not None and t is not None and b.net == t.net and b.net not in POWER:
            terms.append(Term(b.net, i, "bt", g.bottom[0], g.top[1], MID_TRACK))
            continue
        blo, bhi = g.bottom[0], (min(g.bottom[1], tg["bot_hi"]) if i in taps else g.bottom[1])
        tlo, thi = (max(g.top[0], tg["top_lo"]) if i in taps else g.top[0]), g.top[1]
        if b is not None and b.net not in POWER:
            terms.append(Term(b.net, i, "b", blo, bhi, pref(b, "b", blo, bhi)))
        if t is not None and t.net not in POWER:
            terms.append(Term(t.net, i, "t", tlo, thi, pref(t, "t", tlo, thi)))
    return terms


@dataclass
class Layout:
    placement: Placement
    terms: list[Term]
    routing: object
    pin_cols: dict[str, Term]
    taps: list[int]


def m2_rects(routing: Routing) -> list[tuple[int, float, float, str]]:
    """Drawn Metal2 of a routing: (column, y0, y1, net), pads and the area lengthening included."""
    g = geom()
    out = []
    for net, nr in routing.nets.items():
        m2 = {(c, k) for (lay_, c, k) in nr.nodes if lay_ == M2} | {(c, k) for (c, _), k in nr.m2_ext.items()}
        for c, k0, k1 in _runs(m2):
            y0, y1 = m1_track_y(k0) - g.m2_pad, m1_track_y(k1) + g.m2_pad
            grow = max(0.0, g.m2_min_len - (y1 - y0)) / 2
            out.append((c, snap(y0 - grow, "down"), snap(y1 + grow, "up"), net))
    return out


def pin_access(lo: float, hi: float, shapes: list[tuple[float, float]]) -> float | None:
    """y of a Via1 landing on a pin bar lo..hi whose Metal2 pad keeps M2.b from every Metal2 in the
    column (any net: the block router sees them all as obstructions) and from which a Metal2 can run to
    the top or bottom cell edge past none of them. None when there is no such spot."""
    g = geom()
    sp = rule("Mn_b")
    y = snap(lo + g.v1_pad, "up")
    while y <= hi - g.v1_pad + 1e-9:
        p0, p1 = y - g.m2_pad, y + g.m2_pad
        if all(s0 - p1 >= sp - 1e-9 for s0, _ in shapes) or all(p0 - s1 >= sp - 1e-9 for _, s1 in shapes):
            return y
        y = round(y + 0.005, 3)
    return None


def _pin_terms(p: Placement, terms: list[Term], routing: Routing, pins: list[str]) -> tuple[dict[str, Term], list[str]]:
    """For each signal pin, a terminal whose Metal1 bar has a Via1 landing reachable along the column's
    Metal2 track from a cell edge (pin_access)."""
    m2 = m2_rects(routing)
    found, missing = {}, []
    for net in pins:
        if net in POWER:
            continue
        best = None
        for t in terms:
            if t.net != net:
                continue
            lo, hi = _bar(p, t, routing)
            if pin_access(lo, hi, [(y0, y1) for c, y0, y1, _ in m2 if c == t.col]) is None:
                continue
            e_b, e_t = p.column(t.col)
            score = ({"bt": 0, "b": 1, "t": 1}[t.slot],
                     0 if (e_b and e_b.kind == "gate") or (e_t and e_t.kind == "gate") else 1, t.col)
            if best is None or score < best[0]:
                best = (score, t)
        if best is None:
            missing.append(net)
        else:
            found[net] = best[1]
    return found, missing


def _bar(p: Placement, t: Term, routing) -> tuple[float, float]:
    """Final Metal1 bar extent of a terminal."""
    g = geom()
    e_b, e_t = p.column(t.col)
    if t.slot == "bt":
        lo, hi = natural(e_b, "b")[0], natural(e_t, "t")[1]
    else:
        lo, hi = natural(e_b if t.slot == "b" else e_t, t.slot)
    v1 = routing.nets[t.net].v1 if t.net in routing.nets else {}
    if t in v1:
        y = m1_track_y(v1[t])
        lo, hi = min(lo, y - g.v1_pad), max(hi, y + g.v1_pad)
    if hi - lo < g.m1_min_len:
        if t.slot == "t":
            lo = hi - g.m1_min_len
        else:
            hi = lo + g.m1_min_len
    return snap(lo, "down"), snap(hi, "up")


def add_pin_column(p: Placement, net: str) -> Placement:
    """A pin element for `net` in an empty row slot (a diffusion-break column), nearest the net's own
    columns; an NMOS-row slot is preferred, a column appended at the right end is the last resort."""
    cols = net_columns(p).get(net, [p.ncols // 2])
    centre = sum(cols) / len(cols)
    b, t = list(p.bottom) + [None] * (p.ncols - len(p.bottom)), list(p.top) + [None] * (p.ncols - len(p.top))
    cand = [(abs(i - centre), 0 if b[i] is None else 1, i) for i in range(p.ncols) if b[i] is None or t[i] is None]
    if not cand:
        return Placement(b + [Elem("pin", net)], t + [None])
    _, which, i = min(cand)
    if which == 0:
        b[i] = Elem("pin", net)
    else:
        t[i] = Elem("pin", net)
    return Placement(b, t)


def plan(c: Circuit, seed: int = 1, groups: list[str] | None = None) -> Layout:
    """Place and route; a pin the block router could not reach gets a pin column (add_pin_column) and
    the same placement is routed again; other failures retry the next placement seed."""
    g = geom()
    c = split_wide(c, {"n": g.wn_max, "p": g.wp_max})
    errors = []
    tg = tap_geometry()
    _place.TAP_REACH = (col_x, cell_width, tg["reach"], tg["pitch"])
    for attempt in range(ATTEMPTS):
        p = anneal(c, seed + attempt, groups=groups)
        relief = 0
        for _ in range(len(c.pins) + 1 + MAX_RELIEF):
            taps = choose_taps(p, col_x, cell_width(p.ncols), tg["reach"], tg["pitch"])
            if taps is None:
                errors.append("no tap columns")
                break
            terms = terminals(p, taps)
            try:
                r = route(terms, p.ncols, TRACKS_PER_ROW, blocked=edge_blocked(p.ncols))
            except RouteError as e:
                errors.append(str(e))
                if not e.contested or relief >= MAX_RELIEF:
                    break
                # congestion relief: one more column where most grid nodes stayed contested
                hot: dict[int, int] = {}
                for (_, col, _) in e.contested:
                    hot[col] = hot.get(col, 0) + 1
                p = insert_column(p, max(hot, key=lambda col: (hot[col], -col)))
                relief += 1
                continue
            pins, missing = _pin_terms(p, terms, r, c.pins)
            if not missing:
                return Layout(p, terms, r, pins, taps)
            errors.append(f"pins {missing} unreachable")
            for net in missing:
                p = add_pin_column(p, net)
    raise RouteError(f"{c.name}: no routable placement in {ATTEMPTS} attempts; last: {errors[-3:]}")


def draw(c: Circuit, lay: Layout, labels: tuple[str, ...] = ()) -> Cell:
    g, t = geom(), template()
    p = lay.placement
    nsites = FIRST_COL + p.ncols + 1
    cell = frame(c.name, nsites)
    a, l_half = rule("Cnt_a"), None
    # devices: Activ, gates, gate pads, contacts
    for row, elems in (("b", p.bottom), ("t", p.top)):
        for i, e in enumerate(elems):
            if e is None or e.kind in ("pin", "gap"):
                continue
            x = col_x(i)
            if e.kind == "sd":
                w = _wmin(e)
                y0, y1 = (t.n_bot, t.n_bot + w) if row == "b" else (t.p_top - w, t.p_top)
                contact_row(cell, x, y0 + rule("Cnt_c"), y1 - rule("Cnt_c"))
                continue
            d = e.devs[0]
            # the Activ runs to the next S/D column (or, across a floating series node, to the next gate),
            # over any gap columns between
            il = i - 1
            while il > 0 and elems[il] is not None and elems[il].kind == "gap":
                il -= 1
            ir = i + 1
            while ir < len(elems) - 1 and elems[ir] is not None and elems[ir].kind == "gap":
                ir += 1
            left, right = elems[il], elems[ir]
            if left.kind == "sd":
                x0 = col_x(il) - g.cont_half
            else:                       # floating node: meet the neighbour gate's Activ (same W)
                x0 = (col_x(il) + x) / 2 if il == i - 1 else col_x(il)
            if right.kind == "sd":
                x1 = col_x(ir) + g.cont_half
            else:
                x1 = (col_x(ir) + x) / 2 if ir == i + 1 else col_x(ir)
            y0, y1 = (t.n_bot, t.n_bot + d.w) if row == "b" else (t.p_top - d.w, t.p_top)
            cell.rect("Activ", x0, y0, x1, y1)
            yc = g.y_ng if row == "b" else g.y_pg
            if row == "b":
                cell.rect("GatPoly", x - d.l / 2, y0 - rule("Gat_c"), x + d.l / 2, yc)
            else:
                cell.rect("GatPoly", x - d.l / 2, yc, x + d.l / 2, y1 + rule("Gat_c"))
            cell.rect("GatPoly", x - g.pad / 2, yc - g.pad / 2, x + g.pad / 2, yc + g.pad / 2)
            cell.rect("Cont", x - a / 2, yc - a / 2, x + a / 2, yc + a / 2)
    # contacts on the middle tap strips
    tg = tap_geometry()
    for i in lay.taps:
        x = col_x(i)
        h = g.cont_half
        cell.rect("Activ", x - h, tg["p_act"][0], x + h, tg["p_act"][1])
        cell.rect("pSD", x - h - rule("pSD_c1"), tg["p_act"][0] - rule("pSD_c1"), x + h + rule("pSD_c1"), tg["p_y"])
        cell.rect("Activ", x - h, tg["n_act"][0], x + h, tg["n_act"][1])
        for y in (tg["p_y"], tg["n_y"]):
            cell.rect("Cont", x - a / 2, y - a / 2, x + a / 2, y + a / 2)
            cell.rect("Metal1", x - tg["side"] / 2, y - tg["side"] / 2, x + tg["side"] / 2, y + tg["side"] / 2)
    # Metal1 bars: signal terminals, then power columns to the rails
    bars: dict[str, list[Box]] = {}
    for term in lay.terms:
        lo, hi = _bar(p, term, lay.routing)
        x = col_x(term.col)
        b = Box(snap(x - g.bar_w / 2), lo, snap(x + g.bar_w / 2), hi)
        if lay.pin_cols.get(term.net) == term:
            cell.pin(term.net, "Metal1", b)
        else:
            cell.box("Metal1", b)
        bars.setdefault(term.net, []).append(b)
    for i in range(p.ncols):
        for row, e in zip(("b", "t"), p.column(i)):
            if e is None or e.kind == "gap" or e.net not in POWER:
                continue
            lo, hi = natural(e, row)
            lo, hi = (-RAIL_W / 2 + 0.0, hi) if row == "b" else (lo, ROW_H)
            x = col_x(i)
            cell.rect("Metal1", x - g.bar_w / 2, max(lo, 0.0), x + g.bar_w / 2, hi)
    # routed nets
    for c_, y0, y1, _ in m2_rects(lay.routing):
        x = col_x(c_)
        cell.rect("Metal2", x - g.m2_w / 2, y0, x + g.m2_w / 2, y1)
    for net, nr in lay.routing.nets.items():
        for term, k in nr.v1.items():
            _via(cell, "Via1", col_x(term.col), m1_track_y(k))
        m3 = {(k, c) for (lay_, c, k) in nr.nodes if lay_ == M3}
        for k, c0, c1 in _runs(m3):
            y = m1_track_y(k)
            cell.rect("Metal3", col_x(c0) - g.m3_end, y - g.m3_w / 2, col_x(c1) + g.m3_end, y + g.m3_w / 2)
        for e in nr.edges:
            a_, b_ = tuple(e)
            if a_[0] != b_[0]:
                _via(cell, "Via2", col_x(a_[1]), m1_track_y(a_[2]))
    # internal node names on the net's Metal1, so extraction keeps them
    for net in labels:
        if net in lay.pin_cols or net in POWER:
            continue
        if net not in bars:
            raise NetlistError(f"{c.name}: label {net} names no drawn net")
        b = bars[net][0]
        cell.label("Metal1.text", net, b.cx, b.cy)
    cell.layout = lay
    return cell


def _runs(points: set) -> list[tuple[int, int, int]]:
    """(major, minor) points -> maximal runs (major, minor0, minor1) of consecutive minors."""
    out = []
    for m in sorted({a for a, _ in points}):
        ks = sorted(b for a, b in points if a == m)
        start = prev = ks[0]
        for k in ks[1:]:
            if k != prev + 1:
                out.append((m, start, prev))
                start = k
            prev = k
        out.append((m, start, prev))
    return out


def _via(cell: Cell, layer: str, x: float, y: float) -> None:
    a = rule("V1_a") if layer == "Via1" else rule("Vn_a")
    cell.rect(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)


def build(c: Circuit, labels: tuple[str, ...] = (), seed: int = 1, groups: list[str] | None = None) -> Cell:
    return draw(c, plan(c, seed, groups), labels)
