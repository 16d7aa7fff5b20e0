"""C-elements (lode_cel2/3, lode_celcg2/3): every Liberty entry re-measured, with the Liberty's own semantics.

What the cell should do is read from the Liberty alone: the `statetable` (inputs : IQ : next IQ, with L/H/-
and N = no change), the output's `state_function` and its `three_state` expression. From these the bench finds
every (input vector, held value) state that can be reached by single-pin moves from a driven state, and every
sensitizing edge: a pin p moves, the held value IQ changes and the output is enabled afterwards. An edge whose
move also turns `three_state` from true to false is an enable arc (Liberty `three_state_enable`; its sense is
that of the enabling edge); the others are `combinational` arcs (sense: output edge against input edge).

Histories. Y is held as charge while the cell does not drive it, so the delay of a sensitizing edge depends on
how the held state was entered: the edges of the pins that set it up kick the floating Y beyond its rail (by
up to 0.3 V at the smallest load) and share its charge with the internal stack nodes. The bench measures each
sensitizing edge after every one of these set-up histories, and a table must match the WORST of them:
- from a driven state with the held value, the pins that differ from the edge's start vector move, either all
  at once (only where every subset of the move keeps the held value: no race) or one at a time, each pin taking
  its turn as the last mover; the last set-up edge ends GAP before the measured edge starts;
- set-ups (SETUPS): the last move at the fastest slew of the cell's tables, with and without a "precharge" (the
  same moves made once, and undone, before the final ones: the stack nodes then start charged as a previous
  visit of the state leaves them), and at the slowest slew without it (the smallest kick: the largest
  transitions); every other move at the fastest slew.
Every instance (state, history, grid point) is a transient of its own, all of one grid point in one ngspice
process (sim.run, wave_<k>.raw); measurements are made in Python on the waveforms (wave.py).

Measured (thresholds from the Liberty header): delay, transition and internal energy as in comb.py (energy:
-VDD x supply charge in the edge's window less the static current, less C_load x VDD x the output's measured
step for a rising output). Pin capacitance: the charge that the pin's source delivers on its edge / VDD at the
capacitance point, for a rising and a falling edge in EVERY reachable state of the other pins and held value
(CLK included); the Liberty rise/fall values must match the worst state.

DC (one instance per input vector and output level, Y forced by a source to 0 or VDD):
- semantics: a vector the statetable drives to d must drive it (forcing Y to !d draws > I_DRIVE, to d < I_FLOAT);
  a vector it holds (and every vector in which `three_state` is true) must leave Y undriven (< I_FLOAT both ways);
- leakage: the supply power for every reachable (inputs, Y) state: a driven vector with Y left to the cell, a
  held one with Y forced to its held level (the off stack's leakage out of a held Y is the held charge's, not
  the supply's). A `leakage_power` group covers the states its `when` (inputs and Y) allows, and must match
  the worst of them; cell_leakage_power the mean over the reachable states. (A DC operating point of an undriven state
  with the output left floating, the characterizer's first definition, settles at the leakage balance of the
  two stacks: an intermediate output voltage that the cell only reaches once its held charge is gone, and a
  supply power that is neither of the values the cell draws while it holds a 0 or a 1.)
Walk (transient): every reachable (vector, held value) state visited by single-pin moves; Y at the end of each
step must be the statetable's value (within WALK_TOL x VDD).
"""
from __future__ import annotations

import itertools
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

from . import comb, libview, sim, wave

GAP = 0.05e-9          # s from the end of the last set-up edge to the start of the measured edge
SEP = 0.25e-9          # s between set-up moves
T_START = 0.3e-9       # s before the first set-up move (DC start)
SETTLE = (1.0e-9, 40e-9)   # s, s/pF after the measured ramp (x2 per retry, MAX_TRIES)
MAX_TRIES = 3
SETTLED = 0.01         # output within this fraction of VDD of its rail at the window's end
TMAX_RANGE = (4.9e-12, 4.9e-12)   # s, bounds of the largest transient step (_tmax)
TMAX_PER_PF = 1e-9         # s/pF
TMAX_RETRY = (1.0, 0.9)    # factors on it: the second if ngspice stops on the first (see _stop)
WALK_STEP = 2.0e-9     # s per walk step (1 ns left lode_celcg3 0.97 V short of 1.2 V after a rising step)
WALK_TMAX = 4.9e-12
WALK_TOL = 0.15        # x VDD: Y at the end of a walk step (a held Y carries the kicks of the moves)
# set-ups (slew index: 0 fastest, 1 slowest; precharged): the fastest set-up, with and without the precharge,
# and the slowest without it. The slowest with the precharge was never the worst case by more than 2.2 % (on
# lode_celcg3 typ, C->Y fall_transition at the slowest slew) in a run of all four on the four cells at typ.
SETUPS = ((0, True), (0, False), (1, False))
I_DRIVE = 1e-6         # A: a driven output forced to the other rail draws at least this
I_FLOAT = 1e-8         # A: an undriven output forced to either rail draws at most this


# ------------------------------------------------------------------ the Liberty's semantics
@dataclass
class Semantics:
    cell: str
    inputs: list[str]
    out: str
    state_function: str
    three_state: str | None
    order: list[str]                 # statetable input order
    rows: list[tuple]                # (input symbols, current symbol, next symbol)

    def next_iq(self, vals: dict, iq: int) -> int:
        got = set()
        for ins, cur, nxt in self.rows:
            if all(s == "-" or (s == "H") == bool(vals[p]) for p, s in zip(self.order, ins)) and \
                    (cur == "-" or (cur == "H") == bool(iq)):
                got.add(iq if nxt == "N" else int(nxt == "H"))
        if len(got) != 1:
            raise sim.BenchError(f"{self.cell}: statetable gives {sorted(got) or 'nothing'} for {vals}, IQ={iq}")
        return got.pop()

    def y(self, vals: dict, iq: int) -> int:
        return libview.evaluate(self.state_function, {**vals, "IQ": iq})

    def z(self, vals: dict) -> bool:
        return bool(self.three_state) and libview.evaluate(self.three_state, vals) == 1

    def drives(self, vals: dict) -> int | None:
        """The IQ the vector sets regardless of the held value, None if it holds."""
        a, b = self.next_iq(vals, 0), self.next_iq(vals, 1)
        if (a, b) == (0, 1):
            return None
        if a == b:
            return a
        raise sim.BenchError(f"{self.cell}: statetable inverts the state in {vals}")


def semantics(cell) -> Semantics:
    ins, outs = libview.inputs_outputs(cell)
    if len(outs) != 1:
        raise sim.BenchError(f"{cell.name}: one output expected, found {outs}")
    pin = cell.group("pin", outs[0])
    st = cell.group("statetable")
    order = st.args[0].split()
    if sorted(order) != sorted(ins) or st.args[1:] != ["IQ"]:
        raise sim.BenchError(f"{cell.name}: statetable {st.args} is not over the inputs {ins} with node IQ")
    rows = []
    for r in st.attr("table").split(","):
        parts = [x.split() for x in r.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(order) or len(parts[1]) != 1 or len(parts[2]) != 1:
            raise sim.BenchError(f"{cell.name}: statetable row {r!r} not understood")
        if not set(parts[0]) <= {"L", "H", "-"} or parts[1][0] not in "LH-" or parts[2][0] not in ("L", "H", "N"):
            raise sim.BenchError(f"{cell.name}: statetable row {r!r} has symbols the bench does not handle")
        rows.append((tuple(parts[0]), parts[1][0], parts[2][0]))
    if pin.attr("internal_node") not in (None, "IQ"):
        raise sim.BenchError(f"{cell.name}: internal_node {pin.attr('internal_node')}")
    return Semantics(cell.name, ins, outs[0], pin.attr("state_function") or pin.attr("function"),
                     pin.attr("three_state"), order, rows)


def vectors(sem: Semantics):
    for bits in itertools.product((0, 1), repeat=len(sem.inputs)):
        yield dict(zip(sem.inputs, bits))


def key(vals: dict) -> tuple:
    return tuple(vals[p] for p in sorted(vals))


def reachable(sem: Semantics) -> set:
    """{(vector key, iq)} reachable from a driven vector by single-pin moves."""
    seen, todo = set(), deque()
    for v in vectors(sem):
        d = sem.drives(v)
        if d is not None:
            seen.add((key(v), d))
            todo.append((v, d))
    while todo:
        v, iq = todo.popleft()
        for p in sem.inputs:
            w = {**v, p: 1 - v[p]}
            n = sem.next_iq(w, iq)
            if (key(w), n) not in seen:
                seen.add((key(w), n))
                todo.append((w, n))
    return seen


def _keeps(sem, vals: dict, pins: tuple, target: dict, iq: int) -> bool:
    """Moving `pins` of vals to their target values at once keeps IQ = iq whatever subset lands first."""
    for k in range(1, len(pins) + 1):
        for sub in itertools.combinations(pins, k):
            if sem.next_iq({**vals, **{p: target[p] for p in sub}}, iq) != iq:
                return False
    return True


def setups(sem: Semantics, before: dict, iq: int) -> list[tuple[dict, list[tuple]]]:
    """[(driven start vector, [groups of pins that move together, in order])]: the race-free ways from a driven
    vector with IQ = iq (nearest ones) to `before` keeping IQ = iq: all at once, and one at a time with each pin
    as the last mover (the others in a race-free order before it)."""
    starts = [v for v in vectors(sem) if sem.drives(v) == iq]
    if not starts:
        return []
    dist = min(sum(v[p] != before[p] for p in sem.inputs) for v in starts)
    out = []
    for s in starts:
        moving = tuple(p for p in sem.inputs if s[p] != before[p])
        if len(moving) != dist:
            continue
        if not moving:
            out.append((s, []))
            continue
        cands = []
        if _keeps(sem, s, moving, before, iq):
            cands.append([moving])
        for last in moving:
            for perm in itertools.permutations([p for p in moving if p != last]):
                seq, cur, ok = [], dict(s), True
                for p in perm + (last,):
                    if not _keeps(sem, cur, (p,), before, iq):
                        ok = False
                        break
                    cur[p] = before[p]
                    seq.append((p,))
                if ok:
                    cands.append(seq)
                    break
        for c in cands:
            if (s, c) not in out:
                out.append((s, c))
    return out


# ------------------------------------------------------------------ instances
@dataclass(frozen=True)
class Inst:
    kind: str              # "arc" (timing, energy, capacitance) or "cap" (capacitance only)
    related: str
    in_rise: bool
    before: tuple          # ((pin, value), ...) just before the measured edge
    iq: int                # held value before the edge
    edge: str | None       # expected output edge 'rise' / 'fall', None: no output edge
    enable: bool           # the edge turns three_state from true to false
    history: str
    point: tuple           # (slew ns, load pF)
    start: tuple           # ((pin, value), ...): driven DC start
    moves: tuple           # ((t rel. to the measured edge, pin, value, full ramp), ...)


@dataclass
class Measured:
    delay: float | None = None
    transition: float | None = None
    energy: float | None = None
    cin: float = 0.0


def _setup_slews(cell) -> tuple[float, float]:
    """Slews of the set-up moves: the fastest and the slowest of the cell's tables (the held output's kick, and
    so the delay and transition of the next edge, depends on them)."""
    for pin in cell.groups("pin"):
        for t in pin.groups("timing"):
            i1 = t.table("cell_rise")[0]
            return i1[0], i1[-1]
    raise sim.BenchError(f"{cell.name}: no timing group")


def grid_points(cell) -> tuple[list[tuple], tuple]:
    """(timing points, capacitance point) on the cell's own table axes: fastest and slowest slew at the smallest
    load, the second slew at the second load (also the capacitance point), the middle slew at the largest load."""
    for pin in cell.groups("pin"):
        for t in pin.groups("timing"):
            i1, i2, _ = t.table("cell_rise")
            cap = (i1[1], i2[1])
            return [(i1[0], i2[0]), (i1[-1], i2[0]), cap, (i1[len(i1) // 2], i2[-1])], cap
    raise sim.BenchError(f"{cell.name}: no timing group")


def _ramp(slew_ns: float, lib) -> float:
    lo, hi = float(lib.attr("slew_lower_threshold_pct_rise")), float(lib.attr("slew_upper_threshold_pct_rise"))
    return slew_ns * 1e-9 * float(lib.attr("slew_derate_from_library", 1)) / ((hi - lo) / 100)


def _schedule(start: dict, groups: list[tuple], before: dict, precharge: bool, r_last: float,
              r_fast: float) -> tuple:
    """Moves (time relative to the measured edge, pin, value, ramp): optionally the moves made and undone
    (precharge), then made again; the last group with ramp r_last ending GAP before 0, every other move with
    r_fast, each starting SEP after the previous one has ended."""
    seq = []
    if precharge:
        seq += [(g, before) for g in groups] + [(g, start) for g in reversed(groups)]
    seq += [(g, before) for g in groups]
    out, t = [], -GAP - r_last
    for k, (g, target) in enumerate(reversed(seq)):
        r = r_last if k == 0 else r_fast
        if k:
            t -= SEP + r
        out += [(t, p, target[p], r) for p in g]
    return tuple(sorted(out))


def instances(lib, cell, sem: Semantics) -> list[Inst]:
    pts, cap = grid_points(cell)
    slews = _setup_slews(cell)
    rf = _ramp(slews[0], lib)
    reach = reachable(sem)
    out = []
    for p in sem.inputs:
        for vals in vectors(sem):
            for iq in (0, 1):
                if (key(vals), iq) not in reach:
                    continue
                after = {**vals, p: 1 - vals[p]}
                n = sem.next_iq(after, iq)
                y0, y1 = sem.y(vals, iq), sem.y(after, n)
                switching = y0 != y1 and not sem.z(after)
                edge = ("rise" if y1 else "fall") if switching else None
                enable = sem.z(vals) and not sem.z(after)
                ways = setups(sem, vals, iq)
                if not ways:
                    raise sim.BenchError(f"{cell.name}: state {vals} IQ={iq} is reachable but no set-up found")
                base = dict(related=p, in_rise=vals[p] == 0, before=tuple(sorted(vals.items())), iq=iq, edge=edge,
                            enable=enable)
                if switching:
                    for s, groups in ways:
                        for sl, pre in SETUPS if groups else SETUPS[:1]:
                            h = (f"from {key(s)}: " + " ".join("+".join(g) for g in groups) +
                                 f", last at {slews[sl]} ns" + (", precharged" if pre else ""))
                            mv = _schedule(s, groups, vals, pre, _ramp(slews[sl], lib), rf)
                            for pt in pts:
                                out.append(Inst("arc", history=h, point=pt, start=tuple(sorted(s.items())),
                                                moves=mv, **base))
                else:
                    s, groups = ways[0]
                    h = f"from {key(s)}: " + " ".join("+".join(g) for g in groups)
                    out.append(Inst("cap", history=h, point=cap, start=tuple(sorted(s.items())),
                                    moves=_schedule(s, groups, vals, False, rf, rf), **base))
    return out


def _pwl(v: float, start: int, edges: list[tuple[float, float, int]]) -> str:
    pts, lvl = [(0.0, start * v)], start
    for t, r, new in sorted(edges):
        if new == lvl:
            continue
        pts += [(t, lvl * v), (t + r, new * v)]
        lvl = new
    return " ".join(f"{t:.9g} {x:.6g}" for t, x in pts)


def _node(ports, k, nodes) -> str:
    return " ".join(nodes[p.upper()] if p.upper() in nodes else nodes[p] for p in ports)


def _stop(t: float, step: float) -> float:
    """A stop time a little past t on a whole number of steps. ngspice 45 can stop with "timestep too small"
    (2.5e-24 s) on a time that is a whole number of max steps while it is not a step point, or the reverse: with
    a 2 ps max step, stop times 6.375 and 6.415 ns and a PWL corner at 17.866 ns failed, 6.414 / 6.416 ns ran,
    and a 1.9 ps max step ran the 17.866 ns case. So the max step is not a round number of ps (the PWL times
    are), the stop time is on its grid, and a failed run is repeated with another max step."""
    return (int(t / step) + 20) * step


def _tmax(lib, point: tuple) -> float:
    """Largest step of a point's transient: 0.5 % of its input ramp plus its load's settling allowance, at least
    TMAX_RANGE[0] and at most TMAX_RANGE[1] + TMAX_PER_PF x load. Against 1.9 ps everywhere (every instance of
    lode_cel2 and lode_celcg2, typ): delays within 1.1 % (0.2 ps), transitions 0.83 % (0.2 ps), energies 0.63 %,
    capacitances 0.37 %. A 19 ps bound at the slowest slew and smallest load was 5.6 % (2 ps) off on a delay."""
    x = 0.005 * (_ramp(point[0], lib) + SETTLE[1] * point[1])
    return min(max(x, TMAX_RANGE[0]), TMAX_RANGE[1] + TMAX_PER_PF * point[1])


def tran_deck(lib, cell, sem, netlist: Path, corner: str, insts: list[Inst], windows: list[float],
              tfactor: float) -> str:
    """One cell with a source per pin and a load; one transient per instance (sources and load altered), each
    written to wave_<k>.raw."""
    v = sim.CORNERS[corner].vdd
    ports = sim.subckt_ports(netlist, cell.name)
    nodes = {"VDD": "vdd", "VSS": "0", sem.out: "y"}
    nodes.update({p: f"in_{p.lower()}" for p in sem.inputs})
    missing = [p for p in ports if p.upper() not in nodes and p not in nodes]
    if missing:
        raise sim.BenchError(f"{cell.name}: netlist ports {missing} are not pins of the Liberty cell")
    L = [sim.deck_head(corner, f"{cell.name} transients").rstrip("\n"), f".include {netlist}",
         f"X0 {_node(ports, 0, nodes)} {cell.name}", f"Vdd vdd 0 {v}", "Cl y 0 1e-15"]
    L += [f"V{p.lower()} in_{p.lower()} 0 PWL(0 0 1 0)" for p in sem.inputs]
    L += [".control", "set noaskquit", "set filetype=ascii"]
    for k, (it, w) in enumerate(zip(insts, windows)):
        te = lead_in(it)
        start = dict(it.start)
        r = _ramp(it.point[0], lib)
        for p in sem.inputs:
            edges = [(te + t, rr, x) for t, q, x, rr in it.moves if q == p]
            if p == it.related:
                edges.append((te, r, 1 if it.in_rise else 0))
            L.append(f"alter @v{p.lower()}[pwl] = [ {_pwl(v, start[p], edges)} ]")
        tmax = _tmax(lib, it.point) * tfactor
        saves = f"v(in_{it.related.lower()}) i(v{it.related.lower()}) i(vdd) v(y)"
        L += [f"alter cl = {it.point[1] * 1e-12:.6g}", f"save {saves}",
              f"tran {tmax:.4g} {_stop(te + w, tmax):.9g} 0 {tmax:.4g}", f"write wave_{k}.raw {saves}", "destroy all"]
    L += [".endc", ".end", ""]
    return "\n".join(L)


def lead_in(it: Inst) -> float:
    """Time of the measured edge in an instance's transient."""
    return T_START - min((t for t, _, _, _ in it.moves), default=0.0)


def measure_group(lib, cell, sem, netlist: Path, corner: str, insts: list[Inst], run_dir: Path,
                  name: str) -> dict[Inst, Measured]:
    """Every instance in one ngspice process (a transient each); an instance whose output has not settled at
    the end of its window is run again with the window's settling part doubled (MAX_TRIES in all)."""
    v = sim.CORNERS[corner].vdd
    dth = float(lib.attr("input_threshold_pct_rise")) / 100
    oth = float(lib.attr("output_threshold_pct_rise")) / 100
    lo = float(lib.attr("slew_lower_threshold_pct_rise")) / 100
    hi = float(lib.attr("slew_upper_threshold_pct_rise")) / 100
    derate = float(lib.attr("slew_derate_from_library", 1))
    out, todo = {}, list(insts)
    for attempt in range(MAX_TRIES):
        windows = [_ramp(it.point[0], lib) + (SETTLE[0] + SETTLE[1] * it.point[1]) * 2 ** attempt for it in todo]
        for n, tf in enumerate(TMAX_RETRY):
            try:
                res = sim.run(tran_deck(lib, cell, sem, netlist, corner, todo, windows, tf), run_dir, name)
                break
            except sim.BenchError:
                if n == len(TMAX_RETRY) - 1:
                    raise
        again = []
        for k, (it, w) in enumerate(zip(todo, windows)):
            if str(k) not in res.runs:
                raise sim.BenchError(f"{cell.name} {corner}: no waveform for {it}")
            t, wv = res.runs[str(k)]
            m = Measured()
            r = it.related.lower()
            vin, iin, idd, y = wv[f"v(in_{r})"], wv[f"i(v{r})"], wv["i(vdd)"], wv["v(y)"]
            a = lead_in(it)
            b = a + w
            q_in = wave.integral(t, iin, a, b)
            m.cin = (-q_in if it.in_rise else q_in) / v * 1e12
            y_a, y_b = wave.value_at(t, y, a), wave.value_at(t, y, b)
            if it.edge is None:
                held = sem.y(dict(it.before), it.iq)
                if abs(y_b - held * v) > 0.5 * v:
                    raise sim.BenchError(f"{cell.name} {corner}: {it.related} {'rise' if it.in_rise else 'fall'} in "
                                         f"{dict(it.before)} (IQ={it.iq}) moved Y to {y_b:.3f} V; the statetable "
                                         f"keeps {held}")
                out[it] = m
                continue
            out_rise = it.edge == "rise"
            if abs(y_b - (v if out_rise else 0.0)) > SETTLED * v:
                if abs(y_b - (v if out_rise else 0.0)) > 0.5 * v and attempt == MAX_TRIES - 1:
                    raise sim.BenchError(f"{cell.name} {corner}: {it.related} edge in {dict(it.before)} (IQ={it.iq}) "
                                         f"leaves Y at {y_b:.3f} V; the statetable says it makes a {it.edge} edge")
                again.append(it)
                continue
            t_in = wave.crossing(t, vin, dth * v, it.in_rise, a - 1e-15, b)
            t_out = wave.crossing(t, y, oth * v, out_rise, a, b)
            t_lo = wave.crossing(t, y, (lo if out_rise else hi) * v, out_rise, a, b)
            t_hi = wave.crossing(t, y, (hi if out_rise else lo) * v, out_rise, a, b)
            if None in (t_in, t_out, t_lo, t_hi):
                raise sim.BenchError(f"{cell.name} {corner} {it}: no {it.edge} edge in the window")
            m.delay = (t_out - t_in) * 1e9
            m.transition = (t_hi - t_lo) * 1e9 / derate
            e = -v * (wave.integral(t, idd, a, b) - idd[0] * (b - a))
            if out_rise:
                e -= it.point[1] * 1e-12 * v * (y_b - y_a)
            m.energy = e * 1e12
            out[it] = m
        todo = again
        if not todo:
            return out
    raise sim.BenchError(f"{cell.name} {corner}: outputs not settled after {MAX_TRIES} windows: {todo}")


def measure_tran(lib, cell, sem, netlist: Path, corner: str, run_dir: Path) -> dict[Inst, Measured]:
    insts = instances(lib, cell, sem)
    out = {}
    for n, pt in enumerate(sorted({i.point for i in insts})):    # one ngspice process per grid point
        out.update(measure_group(lib, cell, sem, netlist, corner, [i for i in insts if i.point == pt],
                                 run_dir, f"{cell.name}_{corner}_p{n}"))
    return out


# ------------------------------------------------------------------ DC: drive, float, leakage
def measure_dc(cell, sem, netlist: Path, corner: str, run_dir: Path) -> list[tuple]:
    """[(input vector, forced Y level or None, supply power pW, current into the cell's Y A, Y volts)]: every
    vector with Y forced to 0 and to VDD by a source, and every vector the statetable drives with Y left to the
    cell (its leakage: a forced Y would take the off stack's leakage from the source instead of VDD)."""
    v = sim.CORNERS[corner].vdd
    ports = sim.subckt_ports(netlist, cell.name)
    cases = [(vals, y) for vals in vectors(sem) for y in (0, 1)]
    cases += [(vals, None) for vals in vectors(sem) if sem.drives(vals) is not None]
    L = [sim.deck_head(corner, f"{cell.name} DC, output forced / free"), f".include {netlist}\n"]
    vec = []
    for k, (vals, y) in enumerate(cases):
        nodes = {"VDD": f"vdd_{k}", "VSS": "0", sem.out: f"y_{k}"}
        nodes.update({p: f"{p.lower()}_{k}" for p in sem.inputs})
        L.append(f"X{k} {_node(ports, k, nodes)} {cell.name}\nVdd_{k} vdd_{k} 0 {v}\n")
        if y is not None:
            L.append(f"Vy_{k} y_{k} 0 {v * y}\n")
            vec.append(f"vy_{k}#branch")
        L += [f"Vs_{p.lower()}_{k} {p.lower()}_{k} 0 {v * vals[p]}\n" for p in sem.inputs]
        vec += [f"vdd_{k}#branch", f"v(y_{k})"]
    res = sim.run("".join(L) + sim.control(op_vectors=vec), run_dir, f"{cell.name}_{corner}_dc")
    out = []
    for k, (vals, y) in enumerate(cases):
        try:
            # a source's branch current flows into its + node from outside: i(Vy) is the current into the cell
            out.append((vals, y, -res.op[f"vdd_{k}#branch"] * v * 1e12,
                        res.op[f"vy_{k}#branch"] if y is not None else 0.0, res.op[f"v(y_{k})"]))
        except KeyError as e:
            raise sim.BenchError(f"{cell.name} {corner}: no operating point value {e}") from None
    return out


# ------------------------------------------------------------------ walk: the statetable in a transient
def walk_plan(sem: Semantics) -> list[tuple[dict, int]]:
    """[(vector, expected IQ)] after every single-pin move of a walk that visits every reachable (vector, IQ)."""
    reach = reachable(sem)
    cur = next(v for v in vectors(sem) if sem.drives(v) is not None)
    iq = sem.drives(cur)
    steps = [(dict(cur), iq)]

    def move(p):
        nonlocal cur, iq
        cur = {**cur, p: 1 - cur[p]}
        iq = sem.next_iq(cur, iq)
        steps.append((dict(cur), iq))
    for target in vectors(sem):
        for want in (0, 1):
            if (key(target), want) not in reach:
                continue
            ways = setups(sem, target, want)
            s, groups = ways[-1]
            for p in sem.inputs:          # to the driven start, one pin at a time
                if cur[p] != s[p]:
                    move(p)
            for g in groups:
                for p in g:
                    move(p)
            if (key(cur), iq) != (key(target), want):
                raise sim.BenchError(f"{sem.cell}: walk did not reach {target} IQ={want}")
    return steps


def measure_walk(lib, cell, sem, netlist: Path, corner: str, run_dir: Path) -> list[tuple[dict, int, float]]:
    v = sim.CORNERS[corner].vdd
    _, cap = grid_points(cell)
    rf = _ramp(cap[0], lib)
    ports = sim.subckt_ports(netlist, cell.name)
    steps = walk_plan(sem)
    nodes = {"VDD": "vdd", "VSS": "0", sem.out: "y"}
    nodes.update({p: p.lower() for p in sem.inputs})
    L = [sim.deck_head(corner, f"{cell.name} walk"), f".include {netlist}\n",
         f"X0 {_node(ports, 0, nodes)} {cell.name}\nVdd vdd 0 {v}\nCl y 0 {cap[1] * 1e-12:.6g}\n"]
    for p in sem.inputs:
        edges = [(n * WALK_STEP, rf, s[p]) for n, (s, _) in enumerate(steps)]
        L.append(f"V{p.lower()} {p.lower()} 0 PWL({_pwl(v, steps[0][0][p], edges)})\n")
    tend = len(steps) * WALK_STEP
    res = sim.run("".join(L) + sim.control(tran=(WALK_TMAX, _stop(tend, WALK_TMAX), WALK_TMAX), saves=["v(y)"]),
                  run_dir,
                  f"{cell.name}_{corner}_walk")
    return [(s, iq, wave.value_at(res.t, res.wave["v(y)"], (n + 1) * WALK_STEP - 1e-12))
            for n, (s, iq) in enumerate(steps)]


# ------------------------------------------------------------------ comparison
@dataclass
class Tols(comb.Tols):
    """comb.Tols with a finer energy floor (C-element energies are a few fJ; the characterizer's window holds them)."""
    energy: tuple = (0.10, 2e-5)


off = comb.off


@dataclass
class Measurements:
    tran: dict = field(default_factory=dict)
    dc: list = field(default_factory=list)
    walk: list = field(default_factory=list)


def _sense(it: Inst) -> str:
    if it.enable:
        return "positive_unate" if it.in_rise else "negative_unate"
    return "positive_unate" if it.in_rise == (it.edge == "rise") else "negative_unate"


def _covers(g, it: Inst) -> bool:
    if g.attr("related_pin") != it.related:
        return False
    if (g.attr("timing_type", "combinational") == "three_state_enable") != it.enable:
        return False
    when = g.attr("when")
    return not when or libview.evaluate(when, dict(it.before)) == 1


def compare(lib, cell, sem: Semantics, meas: Measurements, tol: Tols = Tols()) -> list[str]:
    name, v = cell.name, float(lib.attr("nom_voltage"))
    bad = []
    reach = reachable(sem)
    # walk
    for n, (vals, iq, vy) in enumerate(meas.walk):
        want = sem.y(vals, iq)
        if abs(vy - want * v) > WALK_TOL * v:
            bad.append(f"{name} walk step {n} {vals}: Y = {vy:.3f} V, statetable gives {want}")
    # DC: drive / float (Y forced), and the driven level (Y free)
    for vals, y, _, iy, vy in meas.dc:
        d = sem.drives(vals)
        if y is None:
            if abs(vy - sem.y(vals, d) * v) > 0.1 * v:
                bad.append(f"{name} {vals}: Y = {vy:.3f} V, the statetable drives {sem.y(vals, d)}")
            continue
        if sem.z(vals) and d is not None:
            bad.append(f"{name} {vals}: three_state '{sem.three_state}' is true but the statetable drives IQ={d}")
        if d is None or sem.z(vals):
            if abs(iy) > I_FLOAT:
                bad.append(f"{name} {vals}: Y forced to {y} draws {iy:.3g} A: driven, but the Liberty says "
                           f"{'high impedance' if sem.z(vals) else 'held (N)'}")
        elif sem.y(vals, d) != y and abs(iy) < I_DRIVE:
            bad.append(f"{name} {vals}: Y forced to {y} draws only {iy:.3g} A: not driven to {sem.y(vals, d)}")
        elif sem.y(vals, d) == y and abs(iy) > I_FLOAT:
            bad.append(f"{name} {vals}: Y forced to its driven level {y} draws {iy:.3g} A")
    # leakage per reachable (inputs, Y) state: driven vectors with Y free, held ones with Y forced
    states = [(vals, sem.y(vals, sem.drives(vals)), p) for vals, y, p, _, _ in meas.dc if y is None]
    states += [(vals, y, p) for vals, y, p, _, _ in meas.dc
               if y is not None and sem.drives(vals) is None and (key(vals), y) in reach]
    groups = cell.groups("leakage_power")
    for g in groups:
        cov = [(vals, y, p) for vals, y, p in states
               if libview.evaluate(g.attr("when"), {**vals, sem.out: y}) == 1]
        if not cov:
            bad.append(f"{name} leakage when {g.attr('when')!r}: no reachable state")
            continue
        worst = max(cov, key=lambda x: x[2])
        if off(worst[2], g.num("value"), tol.leakage):
            bad.append(f"{name} leakage when {g.attr('when')!r}: Liberty {g.num('value'):.4g} pW, measured "
                       f"{worst[2]:.4g} pW (worst of {len(cov)} state(s), {worst[0]} Y={worst[1]})")
    for vals, y, p in states:
        n = sum(libview.evaluate(g.attr("when"), {**vals, sem.out: y}) == 1 for g in groups)
        if groups and n != 1:
            bad.append(f"{name} leakage: {n} leakage_power groups for {vals} Y={y} (one expected)")
    mean = sum(p for _, _, p in states) / len(states)
    if off(mean, cell.num("cell_leakage_power"), tol.leakage):
        bad.append(f"{name} cell_leakage_power {cell.num('cell_leakage_power'):.4g} pW, mean of the "
                   f"{len(states)} reachable states {mean:.4g}")
    # pin capacitance: worst state at the capacitance point
    _, cap = grid_points(cell)
    for p in sem.inputs:
        pin = cell.group("pin", p)
        worst = {}
        for e in ("rise", "fall"):
            ms = [(m.cin, it) for it, m in meas.tran.items()
                  if it.related == p and it.point == cap and it.in_rise == (e == "rise")]
            c, it = max(ms, key=lambda x: x[0])
            worst[e] = c
            lc = pin.num(f"{e}_capacitance")
            if off(c, lc, tol.capacitance):
                bad.append(f"{name} {p} {e}_capacitance: Liberty {lc * 1e3:.4g} fF, worst state {c * 1e3:.4g} fF "
                           f"({dict(it.before)} IQ={it.iq})")
        mc = max(worst.values())
        if off(mc, pin.num("capacitance"), tol.capacitance):
            bad.append(f"{name} {p} capacitance: Liberty {pin.num('capacitance') * 1e3:.4g} fF, worst state and "
                       f"edge {mc * 1e3:.4g} fF")
    # timing and internal power
    arcs = [it for it in meas.tran if it.kind == "arc"]
    pin = cell.group("pin", sem.out)
    timings, powers = pin.groups("timing"), pin.groups("internal_power")
    for it in arcs:
        if not any(_covers(g, it) and g.attr("timing_sense") in (_sense(it), "non_unate") for g in timings):
            bad.append(f"{name} {it.related}->{sem.out} {it.edge} ({_sense(it)}"
                       f"{', enable' if it.enable else ''}) in {dict(it.before)}: no timing group covers it")
        if not any(g.attr("related_pin") == it.related for g in powers):
            bad.append(f"{name} {it.related}->{sem.out}: no internal_power group")
    for g in timings:
        cov = [it for it in arcs if _covers(g, it)]
        wrong = [it for it in cov if g.attr("timing_sense") not in (_sense(it), "non_unate")]
        if wrong:
            bad.append(f"{name} {g.attr('related_pin')}->{sem.out} ({g.attr('timing_type')}): timing_sense "
                       f"{g.attr('timing_sense')} but measured {_sense(wrong[0])}")
            continue
        if g.attr("timing_type", "combinational") not in ("combinational", "three_state_enable"):
            bad.append(f"{name} {g.attr('related_pin')}->{sem.out}: timing_type {g.attr('timing_type')} "
                       f"has no edge the statetable makes")
            continue
        bad += _tables(name, sem.out, g, cov, meas.tran, (("cell_rise", "delay", "rise", tol.delay),
                                                          ("cell_fall", "delay", "fall", tol.delay),
                                                          ("rise_transition", "transition", "rise", tol.transition),
                                                          ("fall_transition", "transition", "fall", tol.transition)))
    for g in powers:
        cov = [it for it in arcs if it.related == g.attr("related_pin")]
        bad += _tables(name, sem.out, g, cov, meas.tran, (("rise_power", "energy", "rise", tol.energy),
                                                          ("fall_power", "energy", "fall", tol.energy)))
    return bad


def _tables(name, o, g, cov, tran, entries) -> list[str]:
    label = f"{name} {g.attr('related_pin')}->{o} ({g.attr('timing_type') or g.kind})"
    if not cov:
        return [f"{label}: the group covers no edge the statetable makes"]
    bad = []
    for pt in sorted({it.point for it in cov}):
        for table, qty, edge, tl in entries:
            vals = [(getattr(tran[it], qty), it) for it in cov if it.point == pt and it.edge == edge]
            if not vals:
                bad.append(f"{label} {table} at {pt}: no {edge} edge of the output")
                continue
            meas, worst = max(vals, key=lambda x: x[0])
            lib_v = libview.table_at(g, table, *pt)
            if off(meas, lib_v, tl):
                bad.append(f"{label} {table} at (slew {pt[0]} ns, load {pt[1]} pF): Liberty {lib_v:.5g}, measured "
                           f"{meas:.5g} (worst of {len(vals)} histories: {worst.history}), "
                           f"{100 * (lib_v / meas - 1):+.1f} %")
    return bad


# ------------------------------------------------------------------ entry point
def measure(lib, cell_name: str, netlist: Path, corner: str, run_dir: Path) -> Measurements:
    cell = lib.group("cell", cell_name)
    sem = semantics(cell)
    return Measurements(tran=measure_tran(lib, cell, sem, netlist, corner, run_dir),
                        dc=measure_dc(cell, sem, netlist, corner, run_dir),
                        walk=measure_walk(lib, cell, sem, netlist, corner, run_dir))


def check_cell(lib, cell_name: str, netlist: Path, corner: str, run_dir: Path, tol: Tols = Tols(),
               meas: Measurements | None = None) -> list[str]:
    cell = lib.group("cell", cell_name)
    sem = semantics(cell)
    meas = meas or measure(lib, cell_name, netlist, corner, run_dir)
    return compare(lib, cell, sem, meas, tol)
