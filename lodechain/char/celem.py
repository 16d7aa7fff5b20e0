"""C-elements (Muller): plain (lode_cel2, lode_cel3) and clock-gated (lode_celcg2, lode_celcg3) on extracted netlists.

Metadata (lodechain/cells/meta.py): kind "celem", seq=dict(inputs=(A, B[, C]), out=Y[, gate=CLK]).

The circuit (hand CDL): one pull-up stack (every data input, plus the gate's pMOS) and one pull-down stack (every
data input, plus the gate's complement). There is NO keeper: Y is driven only when every data input has the
same value (and, clock-gated, CLK = 0), Y = !A then; otherwise Y is not driven and keeps its value as charge
(dynamic storage). How long that charge lasts is measured (`simulate_retention`).

What is measured (thresholds and axes as lodechain/char/bench.py):
- data arcs p -> Y (negative_unate, `combinational`), 7 x 7 kit slews x loads: from the driven state (all data
  inputs at u, Y = !u; clock-gated cells: CLK = 0 all the time) the other inputs move to !u (Y not driven, keeps
  its value), then p makes all inputs equal and Y switches (u = 0: p rises, Y falls; u = 1: p falls, Y rises).
- gate arc CLK -> Y (Liberty `three_state_enable`, negative_unate: CLK falling enables the stacks), 7 x 7 over
  the CLK slew and the load: CLK rises and the data inputs move to the value that drives Y to the other rail (Y
  not driven, keeps its charge), then CLK falls and Y switches. No `three_state_disable` arc: when CLK rises
  Y stops being driven but keeps its level (no output event to measure).
- Set-up histories: the held Y is a floating node, so the set-up moves kick it beyond its rail (coupling of the
  moving gates) and share its charge with the stack nodes; how far depends on the history (lode_cel2 A->Y fall
  at the slowest slew, smallest load, typ: 0.035 to 0.106 ns). Every edge is measured after each history and
  the tables hold the WORST (largest) value: the set-up moves in every race-free order (ways(): all at once,
  and each moving pin as the last one), their last move at the fastest or the slowest kit slew (SETUPS), with
  and without a precharge (the moves made and undone first), the last move ending SETUP_GAP before the edge.
  All histories run at PROBE_POINTS; the rest of the table runs the histories that were the worst of some
  quantity there (_choose). Energy per output edge as bench.py (static current: the DC start's), over a window
  the output has settled in to CEL_SETTLE_TOL; max step TMAX_* (the held level is lost with window / 250 steps).
- pin capacitance at bench.PIN_CAP_POINT: the worst of the arcs' edges (every history) and of the pin's edges in
  every other state of the other pins and of the held Y (simulate_caps; CLK rising included).
- leakage per reachable state of the inputs and Y (Liberty `when` with Y, as the latches' Q): DC operating point,
  an undriven Y held at its level by a source (simulate_leakage). An undriven Y left floating settles at the two
  stacks' leakage balance, a state the cell only reaches once the held charge is gone; its supply power is
  neither that of a held 0 nor of a held 1 (lode_cel2 typ, A = 0, B = 1: 25.0 pW floating, 52.2 pW holding 0).
- retention: for every undriven state, the time after which the held Y has moved LEVEL_TOL x VDD from its
  rail (capped at RETENTION_MAX), minimum over the states, for a held 1 and a held 0.
- logic (tests/test_char_logic.py): a transient walk through every (input combination, held value) state,
  `walk_steps`.
The independent check of all of it: tests/bench/celem.py (tests/test_bench_celem.py).
"""
from __future__ import annotations

import itertools
from pathlib import Path

from .bench import PIN_CAP_POINT, STEPS_PER_WINDOW, instance, node_in, \
    node_out, slew_load
from .kitlib import kit_axes
from .spice import CORNERS, corner_header, run

KINDS = ("celem",)
LEVEL_TOL = 0.10
FAST_IDX = 1                 # kit slew index of the edges that are not swept
SEQ_LOAD_IDX = 1             # kit load index on Y in the walk and retention benches
GAP = 0.3e-9                 # s after a set-up edge before the next edge
STEP = 2e-9                  # s per step of the logic walk
CEL_STEPS = 250              # tran steps per window (as seq.SEQ_STEPS)
RETENTION_MAX = 1e-3         # s: longest retention time looked for


def ramp_of(slew_ns: float) -> float:
    ax = kit_axes()
    return slew_ns * 1e-9 / ((ax.slew_hi - ax.slew_lo) / 100)


def _pwl(v: float, start: int, edges: list[tuple[float, float, int]], tend: float) -> str:
    pts = [(0.0, start * v)]
    lvl = start
    for t, r, new in edges:
        pts += [(t, lvl * v), (t + r, new * v)]
        lvl = new
    pts.append((tend * 1.01, lvl * v))
    return " ".join(f"{t:.6g} {x:.6g}" for t, x in pts)


class _Deck:
    def __init__(self, netlist: Path, cell: str, ports, ins: list[str], out: str, corner: str, load_pf: float):
        self.v = CORNERS[corner].vdd
        self.ins, self.out = ins, out
        self.y = node_out(out)
        conn = {p: node_in(p) for p in ins}
        conn[out] = self.y
        self.lines = [f"* {cell} C-element bench {corner}\n", corner_header(corner),
                      instance(netlist, cell, ports, conn), f"Vdd vdd 0 {self.v}\n"]
        self.lines += [f"V_{p} {node_in(p)} 0 0\n" for p in ins]
        self.lines += [f"Cl {self.y} 0 {load_pf * 1e-12:.6g}\n", ".control\nset noaskquit\n"]

    def waves(self, start: dict, edges: dict, tend: float) -> str:
        return "".join(f"alter @v_{p.lower()}[pwl] = [ {_pwl(self.v, start[p], edges.get(p, []), tend)} ]\n"
                       for p in self.ins)

    def text(self) -> str:
        return "".join(self.lines) + ".endc\n.end\n"


def all_inputs(mseq: dict) -> list[str]:
    return list(mseq["inputs"]) + ([mseq["gate"]] if mseq.get("gate") else [])


# ---------------------------------------------------------------- logic walk
def walk_steps(mseq: dict) -> list[tuple[dict, int]]:
    """[(input values incl. the gate, expected Y)]: per set value s (all data inputs = s, Y = !s): every other data
    combination (Y held, back to the set state after each), and for a gated cell CLK = 1 with every data
    combination including the opposite set state (Y held), then CLK falls on a hold combination right after the
    opposite set state (Y held). In each step the data inputs move at its start and
    the gate half a step later."""
    ins, g = list(mseq["inputs"]), mseq.get("gate")
    out = []
    for s in (0, 1):
        y = 1 - s
        base = {p: s for p in ins}
        if g:
            base[g] = 0
        out.append((dict(base), y))
        for combo in itertools.product((0, 1), repeat=len(ins)):
            if len(set(combo)) == 1:
                continue
            out.append(({**dict(zip(ins, combo)), **({g: 0} if g else {})}, y))
            out.append((dict(base), y))
        if g:
            out.append(({**base, g: 1}, y))
            for combo in itertools.product((0, 1), repeat=len(ins)):
                out.append(({**dict(zip(ins, combo)), g: 1}, y))
            # the gate opens (CLK falls) on a hold combination right after the opposite set state was applied
            # with CLK = 1: Y must keep its value (a model that lets the data act while CLK = 1 fails here)
            hold = dict(zip(ins, (0,) * (len(ins) - 1) + (1,)))
            out.append(({**{p: 1 - s for p in ins}, g: 1}, y))
            out.append(({**hold, g: 1}, y))
            out.append(({**hold, g: 0}, y))
            out.append((dict(base), y))
    return out


def driven(mseq: dict, vals: dict) -> bool:
    g = mseq.get("gate")
    return len({vals[p] for p in mseq["inputs"]}) == 1 and not (g and vals[g])


def _walk_edges(mseq: dict, steps, rf: float) -> dict:
    g = mseq.get("gate")
    edges: dict = {}
    prev = steps[0][0]
    for n, (vals, _) in enumerate(steps[1:], 1):
        t = n * STEP
        for p, x in vals.items():
            if x != prev[p]:
                edges.setdefault(p, []).append((t + (STEP / 2 if p == g else 0), rf, x))
        prev = vals
    return edges


def simulate_walk(netlist, cell, ports, mseq, corner, run_dir, steps=STEPS_PER_WINDOW):
    """[(input values, expected Y, v(Y) V)] at the end of every walk step."""
    ax = kit_axes()
    ins = all_inputs(mseq)
    dk = _Deck(netlist, cell, ports, ins, mseq["out"], corner, ax.loads[SEQ_LOAD_IDX])
    seq = walk_steps(mseq)
    tend = len(seq) * STEP
    dk.lines.append(dk.waves(seq[0][0], _walk_edges(mseq, seq, ramp_of(ax.slews[FAST_IDX])), tend))
    dk.lines.append(f"tran {STEP / steps:.4g} {tend * 1.002:.6g}\n")
    for n in range(len(seq)):
        dk.lines.append(f"meas tran s{n}_y find v({dk.y}) at={(n + 1) * STEP - 1e-12:.6g}\n")
    res = run(dk.text(), run_dir, "walk")
    out = []
    for n, (vals, y) in enumerate(seq):
        if f"s{n}_y" not in res:
            raise RuntimeError(f"{cell} {corner}: walk gave no value at step {n}; see {run_dir}/walk.log")
        out.append((vals, y, res[f"s{n}_y"]))
    return out


# ---------------------------------------------------------------- data and gate arcs
# Set-up histories. Y is held as charge before every measured edge, so the edge's delay depends on how the held
# state was entered: the set-up moves kick the floating Y beyond its rail (+0.30 V at the smallest load, lode_cel2
# typ, with a 0.0186 ns set-up edge) and share its charge with the stack nodes. Each edge is measured after every
# history (ways x SETUPS) and each table value is the worst of them.
SETUPS = ((0, True), (0, False), (-1, False))   # (kit slew index of the last set-up move, precharge)
SETUP_GAP = 50e-12           # s from the end of the last set-up edge to the start of the measured edge
SETUP_SEP = 0.25e-9          # s between set-up moves
T_LEAD = 0.3e-9              # s from the DC start to the first set-up move
PROBE_POINTS = ((0, 0), (len(kit_axes().slews) - 1, 0), PIN_CAP_POINT,
                (len(kit_axes().slews) // 2, len(kit_axes().loads) - 1))   # every history is run here
# settling after the ramp (plus CEL_SETTLE_PER_PF x load): the internal energy of an edge still gathers a slow
# tail after the output has settled; with bench.SETTLE_BASE (0.3 ns) the falling edges' energies (~0.1 fJ) were
# 0.02 fJ from those of a window four times longer, with 1 ns at most 0.014 fJ (lode_cel3 typ, measured)
CEL_SETTLE_BASE = 1.0e-9
# ... and per pF of load: the output must end within CEL_SETTLE_TOL of its rail (bench.SETTLE_TOL, 5 %, left a
# falling output's coupling to VDD unfinished: fall energies at 0.3 pF up to 0.12 fJ, 16 %, below those of a
# settled output, lode_celcg2 typ)
CEL_SETTLE_PER_PF = 40e-9
CEL_SETTLE_TOL = 0.01
# max step: window / CEL_STEPS, at least TMAX_MIN, at most TMAX_MAX + TMAX_PER_PF x load. window / 250 alone
# (20.7 ps at the slowest slew and smallest load) gave lode_cel2 A->Y cell_rise 0.0570 ns there against 0.0601
# with 5.2 ps and 0.0600 with 1.3 ps steps (typ, worst history): the held output's kicked level is lost
TMAX_MIN = 4.9e-12
TMAX_MAX = 4.9e-12
TMAX_PER_PF = 1e-9
QUANTS = ("delay", "tran", "energy")
# a history is chosen for the rest of the table when it is worse than every one chosen before by more than 1 %
# (and 0.2 ps, 0.004 fJ): 2 to 5 of the 3 to 9 histories of an edge (lode_cel3, lode_celcg3, lode_celcg2)
CHOOSE_MARGIN = (0.01, {"delay": 2e-4, "tran": 2e-4, "energy": 4e-6})


def edge_states(mseq: dict, pin: str, out_rise: bool) -> tuple[dict, dict]:
    """(driven start, held state just before the measured edge) for `pin` making Y rise / fall: the data inputs
    at u (Y = !u driven), then the set-up moves to the state where `pin` alone makes Y switch (data arc: the other
    data inputs at !u; gate arc: CLK = 1 and all data at !u)."""
    ins, g = list(mseq["inputs"]), mseq.get("gate")
    u = 1 if out_rise else 0            # Y rise: held 0, set by all data = 1
    start = {**{q: u for q in ins}, **({g: 0} if g else {})}
    if pin == g:
        before = {**{q: 1 - u for q in ins}, g: 1}
    else:
        before = {**{q: 1 - u for q in ins if q != pin}, pin: u, **({g: 0} if g else {})}
    return start, before


def ways(mseq: dict, start: dict, before: dict) -> list[list[tuple]]:
    """Race-free orders of the set-up moves (groups of pins moving together): all at once, and each moving
    pin as the last one, the others before it one at a time (first order in pin order). Race-free: no state on
    the way (any part of a group moved) drives Y."""
    pins = all_inputs(mseq)
    moving = [p for p in pins if start[p] != before[p]]

    def free(cur: dict, group: tuple) -> bool:
        return all(not driven(mseq, {**cur, **{p: before[p] for p in sub}})
                   for k in range(1, len(group) + 1) for sub in itertools.combinations(group, k))
    out = []
    if free(start, tuple(moving)):
        out.append([tuple(moving)])
    for last in moving:
        for perm in itertools.permutations([p for p in moving if p != last]):
            cur, seq = dict(start), []
            for p in perm + (last,):
                if not free(cur, (p,)):
                    break
                cur[p] = before[p]
                seq.append((p,))
            else:
                if seq not in out:
                    out.append(seq)
                break
    return out


def histories(mseq: dict, pin: str, out_rise: bool) -> list[tuple[list, int, bool]]:
    """[(way, kit slew index of the last set-up move, precharge)] of one edge."""
    start, before = edge_states(mseq, pin, out_rise)
    return [(w, sl, pre) for w in ways(mseq, start, before) for sl, pre in SETUPS]


def setup_moves(start: dict, before: dict, way: list, precharge: bool, r_last: float, r_fast: float):
    """[(t relative to the measured edge, pin, value, ramp)]: (the moves, undone) if precharged, then the moves;
    the last group with ramp r_last ends SETUP_GAP before the edge, each other move has r_fast and ends
    SETUP_SEP before the next one starts."""
    seq = ([(g, before) for g in way] + [(g, start) for g in reversed(way)]) if precharge else []
    seq += [(g, before) for g in way]
    out, t = [], -SETUP_GAP - r_last
    for k, (g, target) in enumerate(reversed(seq)):
        r = r_last if k == 0 else r_fast
        if k:
            t -= SETUP_SEP + r
        out += [(t, p, target[p], r) for p in g]
    return sorted(out)


def _window(slew_ns: float, load_pf: float, factor: float) -> float:
    return ramp_of(slew_ns) + factor * (CEL_SETTLE_BASE + CEL_SETTLE_PER_PF * load_pf)


def arc_deck(netlist, cell, ports, mseq, pin, corner, runs, steps=CEL_STEPS) -> str:
    """One transient per run (point, Y edge, history, window factor): DC start, set-up moves, the measured edge of
    `pin` at the point's slew; ngspice measures delay, transition, supply and pin charge in the window."""
    ax = kit_axes()
    ins = all_inputs(mseq)
    dk = _Deck(netlist, cell, ports, ins, mseq["out"], corner, ax.loads[0])
    v = dk.v
    vm, vlo, vhi = v * ax.delay_pct / 100, v * ax.slew_lo / 100, v * ax.slew_hi / 100
    a = node_in(pin)
    rf = ramp_of(ax.slews[0])
    for n, (pt, out_rise, (way, sl, pre), factor) in enumerate(runs):
        s_ns, c = slew_load(pt)
        start, before = edge_states(mseq, pin, out_rise)
        moves = setup_moves(start, before, way, pre, ramp_of(ax.slews[sl]), rf)
        te = T_LEAD - moves[0][0]
        p = _window(s_ns, c, factor)
        tend = te + p
        edges = {q: [(te + t, r, x) for t, qq, x, r in moves if qq == q] for q in ins}
        edges[pin] = edges[pin] + [(te, ramp_of(s_ns), 1 - before[pin])]
        tmax = min(max(p / steps, TMAX_MIN), TMAX_MAX + TMAX_PER_PF * c)
        oe, ie = ("rise" if out_rise else "fall"), ("rise" if before[pin] == 0 else "fall")
        first, last = (vlo, vhi) if out_rise else (vhi, vlo)
        k = f"r{n}"
        dk.lines.append(dk.waves(start, edges, tend) + f"alter cl = {c * 1e-12:.6g}\n"
                        f"tran {tmax:.4g} {tend * 1.002:.6g} 0 {tmax:.4g}\n"
                        f"meas tran {k}_d trig v({a}) val={vm:.6g} {ie}=1 from={te:.6g} "
                        f"targ v({dk.y}) val={vm:.6g} {oe}=1 from={te:.6g}\n"
                        f"meas tran {k}_t trig v({dk.y}) val={first:.6g} {oe}=1 from={te:.6g} "
                        f"targ v({dk.y}) val={last:.6g} {oe}=1 from={te:.6g}\n"
                        f"meas tran {k}_q integ i(vdd) from={te:.6g} to={tend:.6g}\n"
                        f"meas tran {k}_qin integ i(v_{pin.lower()}) from={te:.6g} to={tend:.6g}\n"
                        f"meas tran {k}_v find v({dk.y}) at={tend:.6g}\n"
                        f"meas tran {k}_vb find v({dk.y}) at={te:.6g}\n"
                        # static current: the DC start's steady current, halfway to the first edge
                        f"meas tran {k}_i0 find i(vdd) at={T_LEAD / 2:.6g}\n"
                        "destroy all\n")
    return dk.text()


def _run_arcs(netlist, cell, ports, mseq, pin, corner, run_dir, runs, steps, max_tries, tag) -> dict:
    """{(point, out_rise, history index): dict(delay, tran, energy, cin)}; runs whose output has not settled are
    run again with a 4x longer settling allowance."""
    v = CORNERS[corner].vdd
    out = {}
    todo = [(pt, rise, h, 1.0) for pt, rise, h in runs]
    for attempt in range(max_tries):
        hs = [(pt, rise, hist, f) for pt, rise, (hi, hist), f in todo]
        res = run(arc_deck(netlist, cell, ports, mseq, pin, corner, hs, steps), run_dir, f"arc_{pin}_{tag}{attempt}")
        again = []
        for n, (pt, rise, (hi, hist), f) in enumerate(todo):
            k = f"r{n}"
            need = [f"{k}_{q}" for q in ("d", "t", "q", "qin", "v", "vb", "i0")]
            if any(x not in res for x in need) or abs(res[f"{k}_v"] - (v if rise else 0.0)) > CEL_SETTLE_TOL * v:
                again.append((pt, rise, (hi, hist), f * 4))
                continue
            s_ns, c_pf = slew_load(pt)
            p = _window(s_ns, c_pf, f)
            e = -v * (res[f"{k}_q"] - res[f"{k}_i0"] * p)
            if rise:
                e -= c_pf * 1e-12 * v * (res[f"{k}_v"] - res[f"{k}_vb"])
            # source current is positive into the + node: a rising input draws negative i
            q_in = res[f"{k}_qin"]
            in_rise = edge_states(mseq, pin, rise)[1][pin] == 0
            out[(pt, rise, hi)] = dict(delay=res[f"{k}_d"] * 1e9, tran=res[f"{k}_t"] * 1e9, energy=e * 1e12,
                                       cin=(-q_in if in_rise else q_in) / v * 1e12, in_rise=in_rise)
        todo = again
        if not todo:
            return out
    raise RuntimeError(f"{cell} {pin}->{mseq['out']} {corner}: runs {[(t[0], t[1], t[2][0]) for t in todo]} did "
                       f"not settle; see {run_dir}")


def _choose(got: dict, hist: list, probe: list, rise: bool) -> list[int]:
    """History indices for the rest of the table: at each probe point and quantity in turn, the worst history is
    added unless one already chosen is within CHOOSE_MARGIN of it."""
    chosen: list[int] = []
    for pt in probe:
        for q in QUANTS:
            vals = {hi: got[(pt, rise, hi)][q] for hi, _ in hist}
            best = max(vals, key=vals.get)
            rel, floor = CHOOSE_MARGIN
            have = max((vals[h] for h in chosen), default=-float("inf"))
            if vals[best] - have > max(rel * abs(vals[best]), floor[q]):
                chosen.append(best)
    return chosen


def simulate_arc(netlist, cell, ports, mseq, pin, corner, run_dir, points=None, steps=CEL_STEPS, max_tries=3):
    """{point: dict(delay_rise, delay_fall, tran_rise, tran_fall, energy_rise, energy_fall, cin_rise, cin_fall)}
    (ns, pJ, pF), each the worst (largest) over the set-up histories.
    Every history is run at PROBE_POINTS (and at every point when `points` are given); at the other points of
    the full table only the histories that were the worst of some quantity at a probe point (_choose).
    cin_rise / cin_fall: charge into `pin` on its rising / falling edge / VDD (the gate pin has falling edges
    only: cin_rise None)."""
    ax = kit_axes()
    full = [(i, j) for i in range(len(ax.slews)) for j in range(len(ax.loads))]
    probe = list(points) if points else list(PROBE_POINTS)
    hist = {rise: list(enumerate(histories(mseq, pin, rise))) for rise in (False, True)}
    got = _run_arcs(netlist, cell, ports, mseq, pin, corner, run_dir,
                    [(pt, rise, h) for pt in probe for rise in (False, True) for h in hist[rise]], steps, max_tries,
                    "p")
    if not points:
        chosen = {rise: _choose(got, hist[rise], probe, rise) for rise in (False, True)}
        rest = [pt for pt in full if pt not in probe]
        got.update(_run_arcs(netlist, cell, ports, mseq, pin, corner, run_dir,
                             [(pt, rise, hist[rise][hi]) for pt in rest for rise in (False, True)
                              for hi in chosen[rise]], steps, max_tries, "t"))
    out = {}
    for pt in (points or full):
        d = {}
        for rise in (False, True):
            e = "rise" if rise else "fall"
            runs_ = [x for (p_, r_, _), x in got.items() if p_ == pt and r_ == rise]
            for q in QUANTS:
                d[f"{q}_{e}"] = max(x[q] for x in runs_)
            for x in runs_:
                ce = "cin_rise" if x["in_rise"] else "cin_fall"
                d[ce] = max(d.get(ce, x["cin"]), x["cin"])
        d.setdefault("cin_rise", None)
        out[pt] = d
    return out


# ---------------------------------------------------------------- pin capacitance in every state
def cap_states(mseq: dict) -> list[tuple[str, dict, dict, list]]:
    """[(pin, driven start, state before the pin's edge, set-up way)]: every pin, every value of it and of the
    other pins, with every held Y the state can have (a driven state only its own), entered from a driven start
    by race-free moves (ways(); the last of them)."""
    pins = all_inputs(mseq)
    out = []
    for p in pins:
        for bits in itertools.product((0, 1), repeat=len(pins)):
            st = dict(zip(pins, bits))
            for y in (0, 1):
                start = {**{q: 1 - y for q in mseq["inputs"]}, **({mseq["gate"]: 0} if mseq.get("gate") else {})}
                if driven(mseq, st) and st != start:
                    continue
                w = ways(mseq, start, st)
                if st != start and not w:
                    continue
                out.append((p, start, st, w[-1] if st != start else []))
    return out


def simulate_caps(netlist, cell, ports, mseq, corner, run_dir) -> dict:
    """{pin: (worst rising-edge charge / VDD, worst falling-edge charge / VDD)} in pF at PIN_CAP_POINT over
    cap_states (the pin's edge from each state; fast set-up moves)."""
    ax = kit_axes()
    ins = all_inputs(mseq)
    v = CORNERS[corner].vdd
    s_ns, c = slew_load(PIN_CAP_POINT)
    rf = ramp_of(ax.slews[0])
    dk = _Deck(netlist, cell, ports, ins, mseq["out"], corner, c)
    states = cap_states(mseq)
    p_win = ramp_of(s_ns) + CEL_SETTLE_BASE
    for n, (p, start, st, way) in enumerate(states):
        moves = setup_moves(start, st, way, False, rf, rf) if way else []
        te = T_LEAD - (moves[0][0] if moves else 0.0)
        edges = {q: [(te + t, r, x) for t, qq, x, r in moves if qq == q] for q in ins}
        edges[p] = edges[p] + [(te, ramp_of(s_ns), 1 - st[p])]
        tend = te + p_win
        tmax = max(p_win / CEL_STEPS, TMAX_MIN)
        dk.lines.append(dk.waves(start, edges, tend) + f"tran {tmax:.4g} {tend * 1.002:.6g} 0 {tmax:.4g}\n"
                        f"meas tran c{n} integ i(v_{p.lower()}) from={te:.6g} to={tend:.6g}\ndestroy all\n")
    res = run(dk.text(), run_dir, "caps")
    out: dict = {}
    for n, (p, start, st, way) in enumerate(states):
        if f"c{n}" not in res:
            raise RuntimeError(f"{cell} {corner}: no charge for {p} from {st}; see {run_dir}")
        rise = st[p] == 0
        q = (-res[f"c{n}"] if rise else res[f"c{n}"]) / v * 1e12
        r, f = out.get(p, (None, None))
        out[p] = (max(q, r or q), f) if rise else (r, max(q, f or q))
    return out


# ---------------------------------------------------------------- leakage in the held states
R_OPEN, R_SHORT = 1e15, 1e-3   # ohm: the holding source's series resistor, switched out / in


def leak_states(mseq: dict) -> list[tuple[dict, int]]:
    """[(input values, Y)]: every driven state with its Y, every undriven state with Y = 0 and Y = 1."""
    pins = all_inputs(mseq)
    out = []
    for bits in itertools.product((0, 1), repeat=len(pins)):
        st = dict(zip(pins, bits))
        if driven(mseq, st):
            out.append((st, 1 - st[mseq["inputs"][0]]))
        else:
            out += [(st, 0), (st, 1)]
    return out


def simulate_leakage(netlist, cell, ports, mseq, corner, run_dir) -> list[tuple[dict, float, dict]]:
    """[(state with Y, supply power pW, {Y: volts})] per leak_states: DC operating points. A driven state: Y is
    the cell's (the holding source is switched out through R_hold = R_OPEN). An undriven state: Y held at its
    level by the source (the held charge); left floating it would settle at the two stacks' leakage balance, a
    state the cell only reaches once the held charge is gone. The supply power is VDD's: the off stack's leakage
    out of a held Y is the held charge's (it is paid when Y is next driven)."""
    ins = all_inputs(mseq)
    y = mseq["out"]
    v = CORNERS[corner].vdd
    conn = {p: node_in(p) for p in ins}
    conn[y] = node_out(y)
    L = [f"* {cell} held-state leakage {corner}\n", corner_header(corner), instance(netlist, cell, ports, conn),
         f"Vdd vdd 0 {v}\n", f"V_hold hold 0 0\nR_hold hold {node_out(y)} {R_OPEN:g}\n"]
    L += [f"V_{p} {node_in(p)} 0 0\n" for p in ins]
    L.append(".control\nset noaskquit\n")
    states = leak_states(mseq)
    for n, (st, yv) in enumerate(states):
        L += [f"alter v_{p} dc = {v if st[p] else 0}\n" for p in ins]
        L.append(f"alter v_hold dc = {v * yv}\nalter r_hold = {R_OPEN if driven(mseq, st) else R_SHORT:g}\n"
                 f"op\nlet s{n}_i = -vdd#branch\necho RESULT s{n}_i $&s{n}_i\n"
                 f"let s{n}_y = v({node_out(y)})\necho RESULT s{n}_y $&s{n}_y\ndestroy all\n")
    L.append(".endc\n.end\n")
    res = run("".join(L), run_dir, "leak")
    out = []
    for n, (st, yv) in enumerate(states):
        if f"s{n}_i" not in res or f"s{n}_y" not in res:
            raise RuntimeError(f"{cell} {corner}: leakage state {st} Y={yv} gave no result; see {run_dir}")
        if abs(res[f"s{n}_y"] - v * yv) > LEVEL_TOL * v:
            raise RuntimeError(f"{cell} {corner}: Y = {res[f's{n}_y']:.3f} V in the leakage state {st} (Y={yv})")
        out.append(({**st, y: yv}, res[f"s{n}_i"] * v * 1e12, {y: res[f"s{n}_y"]}))
    return out


# ---------------------------------------------------------------- retention of the undriven output
def hold_states(mseq: dict) -> list[tuple[dict, dict, int]]:
    """[(set state, hold state, held Y)]: each undriven input combination, entered from a set state."""
    ins, g = list(mseq["inputs"]), mseq.get("gate")
    out = []
    for s in (0, 1):
        base = {**{p: s for p in ins}, **({g: 0} if g else {})}
        for combo in itertools.product((0, 1), repeat=len(ins)):
            for gv in ((0, 1) if g else (None,)):
                st = {**dict(zip(ins, combo)), **({g: gv} if g else {})}
                if driven(mseq, st):
                    continue
                out.append((base, st, 1 - s))
    return out


def simulate_retention(netlist, cell, ports, mseq, corner, run_dir, tmax=RETENTION_MAX):
    """{held value: (min time s over the undriven states, that state)}: time after entering the state at which
    Y has moved LEVEL_TOL x VDD from its rail; tmax if it has not by then."""
    ax = kit_axes()
    ins = all_inputs(mseq)
    rf = ramp_of(ax.slews[FAST_IDX])
    g = mseq.get("gate")
    best: dict = {}
    for n, (base, st, y) in enumerate(hold_states(mseq)):
        dk = _Deck(netlist, cell, ports, ins, mseq["out"], corner, ax.loads[SEQ_LOAD_IDX])
        v = dk.v
        t0 = 1e-9
        edges = {p: [(t0 + (GAP if p == g else 0), rf, st[p])] for p in ins if st[p] != base[p]}
        if g and st[g]:   # gate first, then the data (otherwise the data could drive Y while CLK is still 0)
            edges = {p: [(t0 + (0 if p == g else GAP), rf, st[p])] for p in ins if st[p] != base[p]}
        ts = t0 + GAP + rf + 0.2e-9
        thr = (y - LEVEL_TOL if y else LEVEL_TOL) * v
        dk.lines.append(dk.waves(base, edges, tmax + ts) +
                        f"tran {ts / 200:.4g} {tmax + ts:.6g} 0 {tmax / 2000:.4g}\n"
                        f"meas tran vs find v({dk.y}) at={ts:.6g}\n"
                        f"meas tran tw when v({dk.y})={thr:.6g} {'fall' if y else 'rise'}=1 from={ts:.6g}\n")
        res = run(dk.text(), run_dir, f"ret_{n}")
        if "vs" not in res or abs(res["vs"] - y * v) > LEVEL_TOL * v:
            raise RuntimeError(f"{cell} {corner}: held value {y} not reached in state {st}; see {run_dir}")
        t = res["tw"] - ts if "tw" in res else tmax
        if y not in best or t < best[y][0]:
            best[y] = (t, st)
    return best


# ---------------------------------------------------------------- jobs for lodechain.char.characterize
def jobs(cell: str, mseq: dict, net, ports, corner: str, run_dir: Path):
    ins = all_inputs(mseq)
    out = [(("walk",), lambda: simulate_walk(net, cell, ports, mseq, corner, run_dir / "walk")),
           (("leak",), lambda: simulate_leakage(net, cell, ports, mseq, corner, run_dir / "leak")),
           (("caps",), lambda: simulate_caps(net, cell, ports, mseq, corner, run_dir / "caps")),
           (("ret",), lambda: simulate_retention(net, cell, ports, mseq, corner, run_dir / "ret"))]
    for p in ins:
        out.append((("arc", p), lambda p=p: simulate_arc(net, cell, ports, mseq, p, corner, run_dir / f"arc_{p}")))
    return out


def statetable(mseq: dict) -> tuple[str, str]:
    """(input list, table) of the Liberty statetable: IQ = !A when all data inputs are equal (and gate = 0),
    else no change."""
    ins, g = list(mseq["inputs"]), mseq.get("gate")
    rows = []
    for combo in itertools.product((0, 1), repeat=len(ins)):
        lv = " ".join("H" if x else "L" for x in combo)
        nxt = ("L" if combo[0] else "H") if len(set(combo)) == 1 else "N"
        rows.append(f"{lv}{' L' if g else ''} : - : {nxt}")
    if g:
        rows.append(" ".join("-" for _ in ins) + " H : - : N")
    return " ".join(all_inputs(mseq)), ", ".join(rows)


def assemble(cell: str, mseq: dict, res: dict) -> dict:
    from .characterize import when_str
    ax = kit_axes()
    y, g = mseq["out"], mseq.get("gate")
    n1, n2 = len(ax.slews), len(ax.loads)

    def table(pts, key):
        return [[pts[(i, j)][key] for j in range(n2)] for i in range(n1)]
    arcs, pins = [], {}
    for p in all_inputs(mseq):
        pts = res[("arc", p)]
        arcs.append(dict(related=p, pin=y, sense="negative_unate",
                         timing_type="three_state_enable" if p == g else "combinational", when="", side={},
                         cell_rise=table(pts, "delay_rise"), cell_fall=table(pts, "delay_fall"),
                         rise_transition=table(pts, "tran_rise"), fall_transition=table(pts, "tran_fall"),
                         rise_power=table(pts, "energy_rise"), fall_power=table(pts, "energy_fall")))
        # worst state: the arc's edges (every history) and every other state of the other pins and of Y
        c, (r, f) = pts[PIN_CAP_POINT], res[("caps",)][p]
        pins[p] = dict(rise_capacitance=max(x for x in (c["cin_rise"], r) if x is not None),
                       fall_capacitance=max(c["cin_fall"], f))
    leak = [dict(when=when_str(st), value=pw, outputs=vo) for st, pw, vo in res[("leak",)]]
    ret = {str(k): dict(seconds=t, state=when_str(st)) for k, (t, st) in sorted(res[("ret",)].items())}
    return dict(arcs=arcs, pins=pins, leakage=leak, retention=ret, retention_max=RETENTION_MAX,
                statetable=statetable(mseq), three_state=g or "", seq=dict(kind="celem", **mseq),
                walk=[[v, e, x] for v, e, x in res[("walk",)]])
