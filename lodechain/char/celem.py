"""C-elements (Muller): plain (lode_cel2, lode_cel3) and clock-gated (lode_celcg2, lode_celcg3) on extracted netlists.

Metadata (lodechain/cells/meta.py): kind "celem", seq=dict(inputs=(A, B[, C]), out=Y[, gate=CLK]).

The circuit (hand CDL): one pull-up stack (every data input, plus the gate's pMOS) and one pull-down stack (every
data input, plus the gate's complement). There is NO keeper: Y is driven only when every data input has the
same value (and, clock-gated, CLK = 0), Y = !A then; otherwise Y is not driven and keeps its value as charge
(dynamic storage). How long that charge lasts is measured (`simulate_retention`).

What is measured (thresholds, axes, window rules as lodechain/char/bench.py and seq.py):
- data arcs p -> Y (negative_unate, `combinational`), 7 x 7 kit slews x loads: the other inputs are first set
  to the value p is going to (Y not driven, keeps its value), then p makes all inputs equal and Y switches.
  Window 1: p rises (others at 1, Y was 1) -> Y falls; window 2: p falls (others at 0, Y was 0) -> Y rises.
  Clock-gated cells: CLK = 0 all the time.
- gate arc CLK -> Y (Liberty `three_state_enable`, negative_unate: CLK falling enables the stacks), 7 x 7 over
  the CLK slew and the load: with CLK = 1 the inputs move to the value that drives Y to the other rail (Y is
  not driven and keeps its charge), then CLK falls and Y switches. No `three_state_disable` arc: when CLK rises
  Y stops being driven but keeps its level (no output event to measure).
- pin capacitance from the input edges at bench.PIN_CAP_POINT, energy per output edge as bench.py.
- leakage per input combination: DC operating point (bench.simulate_dc). In the states where Y is not driven
  the DC point is the state Y drifts to when the charge is gone (leakage balance), not a held value.
- retention: for every undriven state, the time after which the held Y has moved LEVEL_TOL x VDD from its
  rail (capped at RETENTION_MAX), minimum over the states, for a held 1 and a held 0.
- logic (tests/test_char_logic.py): a transient walk through every (input combination, held value) state,
  `walk_steps`.
"""
from __future__ import annotations

import itertools
from pathlib import Path

from .bench import PIN_CAP_POINT, SETTLE_BASE, SETTLE_PER_PF, SETTLE_TOL, STEPS_PER_WINDOW, instance, node_in, \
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
def _times(slew_ns: float, load_pf: float, factor: float):
    ax = kit_axes()
    rf, r = ramp_of(ax.slews[FAST_IDX]), ramp_of(slew_ns)
    p = r + factor * (SETTLE_BASE + SETTLE_PER_PF * load_pf)
    return rf, r, p, rf + GAP


def _arc_schedule(mseq: dict, pin: str, slew_ns: float, load_pf: float, factor: float):
    """(t_fall_window, t_rise_window, window, tend, start levels, edges): Y falls in the first window, rises in
    the second; `pin` makes the measured edge (falling for the gate, rising then falling for a data pin)."""
    ins, g = list(mseq["inputs"]), mseq.get("gate")
    rf, r, p, s = _times(slew_ns, load_pf, factor)
    start = {q: 0 for q in all_inputs(mseq)}
    edges: dict = {q: [] for q in start}
    if pin == g:    # CLK ^; data ^ (Y held 1); CLK v -> Y v; CLK ^; data v (Y held 0); CLK v -> Y ^
        t1 = 3 * s
        t2 = t1 + p + 2 * s
        edges[g] = [(s, rf, 1), (t1, r, 0), (t1 + p, rf, 1), (t2, r, 0)]
        for q in ins:
            edges[q] = [(2 * s, rf, 1), (t1 + p + s, rf, 0)]
    else:           # others ^ (Y held 1); pin ^ -> Y v; others v (Y held 0); pin v -> Y ^
        t1 = 2 * s
        t2 = t1 + p + s
        edges[pin] = [(t1, r, 1), (t2, r, 0)]
        for q in ins:
            if q != pin:
                edges[q] = [(s, rf, 1), (t1 + p, rf, 0)]
    return t1, t2, p, t2 + p, start, edges


def arc_deck(netlist, cell, ports, mseq, pin, corner, points, factor=1.0, steps=CEL_STEPS) -> str:
    ax = kit_axes()
    ins = all_inputs(mseq)
    dk = _Deck(netlist, cell, ports, ins, mseq["out"], corner, ax.loads[0])
    v = dk.v
    vm, vlo, vhi = v * ax.delay_pct / 100, v * ax.slew_lo / 100, v * ax.slew_hi / 100
    gate = pin == mseq.get("gate")
    a = node_in(pin)
    for n, pt in enumerate(points):
        sl, c = slew_load(pt)
        t1, t2, p, tend, start, edges = _arc_schedule(mseq, pin, sl, c, factor)
        k = f"p{n}"
        dk.lines.append(dk.waves(start, edges, tend) + f"alter cl = {c * 1e-12:.6g}\n"
                        f"tran {p / steps:.4g} {tend * 1.005:.6g}\n")
        for oe, t0 in (("fall", t1), ("rise", t2)):
            ie = "fall" if gate else ("rise" if oe == "fall" else "fall")
            first, last = (vlo, vhi) if oe == "rise" else (vhi, vlo)
            dk.lines.append(
                f"meas tran {k}_d_{oe} trig v({a}) val={vm:.6g} {ie}=1 from={t0:.6g} "
                f"targ v({dk.y}) val={vm:.6g} {oe}=1 from={t0:.6g}\n"
                f"meas tran {k}_t_{oe} trig v({dk.y}) val={first:.6g} {oe}=1 from={t0:.6g} "
                f"targ v({dk.y}) val={last:.6g} {oe}=1 from={t0:.6g}\n"
                f"meas tran {k}_q_{oe} integ i(vdd) from={t0:.6g} to={t0 + p:.6g}\n"
                f"meas tran {k}_qin_{oe} integ i(v_{pin.lower()}) from={t0:.6g} to={t0 + p:.6g}\n"
                f"meas tran {k}_v_{oe} find v({dk.y}) at={t0 + p:.6g}\n"
                f"meas tran {k}_vb_{oe} find v({dk.y}) at={t0:.6g}\n")
        first_edge = min(t for e in edges.values() for t, _, _ in e)
        # static current: the DC start's steady current, halfway to the first edge (as seq.clkq_deck)
        dk.lines.append(f"meas tran {k}_i0 find i(vdd) at={first_edge / 2:.6g}\n"
                        "destroy all\n")
    return dk.text()


def simulate_arc(netlist, cell, ports, mseq, pin, corner, run_dir, points=None, steps=CEL_STEPS, max_tries=3):
    """{point: dict(delay_rise, delay_fall, tran_rise, tran_fall, energy_rise, energy_fall, cin_rise, cin_fall)}
    (ns, pJ, pF); cin_rise / cin_fall: charge into `pin` on its rising / falling edge / VDD. The gate pin only
    has falling edges here: both values are from those."""
    ax = kit_axes()
    v = CORNERS[corner].vdd
    gate = pin == mseq.get("gate")
    todo = list(points or [(i, j) for i in range(len(ax.slews)) for j in range(len(ax.loads))])
    out, factor = {}, 1.0
    for attempt in range(max_tries):
        res = run(arc_deck(netlist, cell, ports, mseq, pin, corner, todo, factor, steps), run_dir,
                  f"arc_{pin}_{attempt}")
        again = []
        for n, pt in enumerate(todo):
            k = f"p{n}"
            need = [f"{k}_{q}_{e}" for q in ("d", "t", "q", "qin", "v", "vb") for e in ("rise", "fall")] + [f"{k}_i0"]
            if any(x not in res for x in need) or abs(res[f"{k}_v_rise"] - v) > SETTLE_TOL * v \
                    or abs(res[f"{k}_v_fall"]) > SETTLE_TOL * v:
                again.append(pt)
                continue
            sl, c_pf = slew_load(pt)
            p = _arc_schedule(mseq, pin, sl, c_pf, factor)[2]
            e = {oe: -v * (res[f"{k}_q_{oe}"] - res[f"{k}_i0"] * p) for oe in ("rise", "fall")}
            e["rise"] -= c_pf * 1e-12 * v * (res[f"{k}_v_rise"] - res[f"{k}_vb_rise"])
            q_up, q_dn = res[f"{k}_qin_fall"], res[f"{k}_qin_rise"]   # data pin: input rise <-> Y fall
            out[pt] = dict(delay_rise=res[f"{k}_d_rise"] * 1e9, delay_fall=res[f"{k}_d_fall"] * 1e9,
                           tran_rise=res[f"{k}_t_rise"] * 1e9, tran_fall=res[f"{k}_t_fall"] * 1e9,
                           energy_rise=e["rise"] * 1e12, energy_fall=e["fall"] * 1e12)
            if gate:   # both measured edges are CLK falls: charge out of the pin
                cg = (res[f"{k}_qin_rise"] + res[f"{k}_qin_fall"]) / 2 / v * 1e12
                out[pt].update(cin_rise=cg, cin_fall=cg)
            else:      # ngspice source current is positive into the + node: a rising input draws negative i
                out[pt].update(cin_rise=-q_up / v * 1e12, cin_fall=q_dn / v * 1e12)
        todo = again
        if not todo:
            return out
        factor *= 4
    raise RuntimeError(f"{cell} {pin}->{mseq['out']} {corner}: points {todo} did not settle; see {run_dir}")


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
    from .bench import simulate_dc
    ins = all_inputs(mseq)
    states = [dict(zip(ins, b)) for b in itertools.product((0, 1), repeat=len(ins))]
    out = [(("walk",), lambda: simulate_walk(net, cell, ports, mseq, corner, run_dir / "walk")),
           (("dc",), lambda: simulate_dc(net, cell, ports, ins, [mseq["out"]], corner, states, run_dir / "dc")),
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
        c = pts[PIN_CAP_POINT]
        pins[p] = dict(rise_capacitance=c["cin_rise"], fall_capacitance=c["cin_fall"])
    leak = [dict(when=when_str(st), value=pw, outputs=vo) for st, pw, vo in res[("dc",)]]
    ret = {str(k): dict(seconds=t, state=when_str(st)) for k, (t, st) in sorted(res[("ret",)].items())}
    return dict(arcs=arcs, pins=pins, leakage=leak, retention=ret, retention_max=RETENTION_MAX,
                statetable=statetable(mseq), three_state=g or "", seq=dict(kind="celem", **mseq),
                walk=[[v, e, x] for v, e, x in res[("walk",)]])
