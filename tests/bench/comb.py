"""Combinational cells and ties: every Liberty entry re-measured at grid points, in every side-input state.

States come from the Liberty itself: for each output `function` and input p, every assignment of the other
inputs under which p changes the output (a sensitizing state), with the sense that state gives. Each state and
input edge is simulated on an instance of its own (own supply, input sources and load) that starts from its
DC operating point (the settled, worst case) and makes one edge at T0; all instances of one grid point share
one transient. Grid points are the cell's own table indices (`grid_points`).

Measured per instance (thresholds from the Liberty header):
- delay: input delay-threshold crossing to output delay-threshold crossing; transition: output lower..upper
  slew threshold time (slew_derate_from_library applied);
- internal energy: -VDD x (supply charge from T0 until the input ramp has ended and the output is within
  ENERGY_BAND of its rail, plus ENERGY_AFTER), less the DC start's static current over that time, less
  C_load x VDD x (output step) for a rising output (the load's charge: Liberty internal power excludes it);
- input capacitance: the charge the input source delivers in the window / VDD, at the capacitance point,
  in every state of the other inputs (sensitizing or not).
A timing or internal_power group covers the sensitizing states of its related pin that its `when` allows (all,
without `when`); every state must be covered by a group of its sense, and each group's tables must match the
WORST (largest) measured value over the states it covers, so a table measured in the best of several states
fails. Pin capacitance must match the worst state. Leakage: DC operating point of one instance per input
state, each `when` group against its state, cell_leakage_power against their mean; `function` is checked on
the same operating points.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from . import libview, sim, wave

T0 = 0.2e-9
SETTLE = (1.0e-9, 15e-9)   # s, s/pF: settling allowance after the slowest ramp (x2 per retry, MAX_TRIES)
MAX_TRIES = 3
SETTLED = 0.02             # output within this fraction of VDD of its rail at a window's end
TMAX = 2e-12               # s, largest transient step
ENERGY_BAND = 0.01         # energy window: until the output is within this fraction of VDD of its rail ...
ENERGY_AFTER = 0.3e-9      # ... plus this time (s)


@dataclass(frozen=True)
class Inst:
    related: str
    side: tuple            # ((pin, value), ...) of the other inputs
    point: tuple           # (slew ns, load pF)
    out: str | None        # the output that responds (None: this input is not sensitizing in this state)
    positive: bool | None  # sense of that response
    in_rise: bool = True   # the related input's edge (each instance makes one edge, from a DC start)


@dataclass
class Tols:
    """Relative tolerance and absolute floor (ns, pF, pJ, pW) per entry kind."""
    delay: tuple = (0.05, 1e-3)
    transition: tuple = (0.05, 1e-3)
    energy: tuple = (0.10, 2e-4)
    capacitance: tuple = (0.05, 1e-5)
    leakage: tuple = (0.05, 0.5)


def off(measured: float, lib: float, tol: tuple) -> bool:
    rel, floor = tol
    return abs(lib - measured) > max(rel * abs(measured), floor)


def grid_points(cell) -> tuple[list[tuple], tuple]:
    """(delay points, capacitance point) on the cell's own table axes: fastest slew at the smallest load,
    slowest slew at the smallest load, the second slew at the second load (also the capacitance point) and
    the middle slew at the largest load."""
    for pin in cell.groups("pin"):
        for t in pin.groups("timing"):
            i1, i2, _ = t.table("cell_rise")
            mid = len(i1) // 2
            cap = (i1[1], i2[1])
            return [(i1[0], i2[0]), (i1[-1], i2[0]), cap, (i1[mid], i2[-1])], cap
    raise sim.BenchError(f"{cell.name}: no timing group")


def instances(cell) -> list[Inst]:
    ins, outs = libview.inputs_outputs(cell)
    pts, cap = grid_points(cell)
    funcs = {o: cell.group("pin", o).attr("function") for o in outs}
    found = []
    for p in ins:
        others = [q for q in ins if q != p]
        for side in libview.states(others):
            resp = [(o, libview.evaluate(f, {**side, p: 1}) == 1) for o, f in funcs.items()
                    if libview.evaluate(f, {**side, p: 0}) != libview.evaluate(f, {**side, p: 1})]
            if len(resp) > 1:
                raise sim.BenchError(f"{cell.name}: {p} switches several outputs; the bench handles one")
            key = tuple(sorted(side.items()))
            for rise in (True, False):
                if resp:
                    found += [Inst(p, key, pt, resp[0][0], resp[0][1], rise) for pt in pts]
                else:
                    found.append(Inst(p, key, cap, None, None, rise))
    return found


@dataclass
class Measured:
    delay: dict = field(default_factory=dict)       # edge of the output ('rise'/'fall') -> ns
    transition: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)      # -> pJ
    cin: dict = field(default_factory=dict)         # edge of the INPUT -> pF


def _ramp(slew_ns: float, lib) -> float:
    lo, hi = float(lib.attr("slew_lower_threshold_pct_rise")), float(lib.attr("slew_upper_threshold_pct_rise"))
    return slew_ns * 1e-9 * float(lib.attr("slew_derate_from_library", 1)) / ((hi - lo) / 100)


def tran_deck(lib, cell, netlist: Path, corner: str, insts: list[Inst], window: float) -> tuple[str, list[str]]:
    v = sim.CORNERS[corner].vdd
    ins, outs = libview.inputs_outputs(cell)
    ports = sim.subckt_ports(netlist, cell.name)
    L = [sim.deck_head(corner, f"{cell.name} transient"), f".include {netlist}\n"]
    saves = []
    for k, it in enumerate(insts):
        node = {"VDD": f"vdd_{k}", "VSS": "0"}
        node.update({p: f"{p.lower()}_{k}" for p in ins + outs})
        missing = [p for p in ports if p.upper() not in node and p not in node]
        if missing:
            raise sim.BenchError(f"{cell.name}: netlist ports {missing} are not pins of the Liberty cell")
        L.append(f"X{k} {' '.join(node.get(p, node.get(p.upper())) for p in ports)} {cell.name}\n")
        L.append(f"Vdd_{k} vdd_{k} 0 {v}\n")
        r = _ramp(it.point[0], lib)
        a = f"{it.related.lower()}_{k}"
        v0, v1 = (0, v) if it.in_rise else (v, 0)
        L.append(f"Vin_{k} {a} 0 PWL(0 {v0} {T0:.6g} {v0} {T0 + r:.6g} {v1})\n")
        for q, val in it.side:
            L.append(f"Vs_{q.lower()}_{k} {q.lower()}_{k} 0 {v if val else 0}\n")
        for o in outs:
            c = it.point[1] if (o == it.out or it.out is None) else 1e-6
            L.append(f"Cl_{o.lower()}_{k} {o.lower()}_{k} 0 {c * 1e-12:.6g}\n")
        saves += [f"v({a})", f"i(vin_{k})", f"i(vdd_{k})"] + [f"v({o.lower()}_{k})" for o in outs]
    return "".join(L), saves


def measure_tran(lib, cell, netlist: Path, corner: str, run_dir: Path) -> dict[Inst, Measured]:
    """Measured values per (related, side, point, out, positive), both input edges in one Measured. One
    transient per grid point (its window fits that point's ramp and load)."""
    insts = instances(cell)
    out = {}
    for pt in sorted({i.point for i in insts}):
        out.update(_measure_point(lib, cell, netlist, corner, run_dir, [i for i in insts if i.point == pt]))
    return out


def _measure_point(lib, cell, netlist: Path, corner: str, run_dir: Path, insts: list[Inst]) -> dict[Inst, Measured]:
    """The instances of one grid point in one transient; the window grows (x2) until every output settled."""
    v = sim.CORNERS[corner].vdd
    dth = float(lib.attr("input_threshold_pct_rise")) / 100
    oth = float(lib.attr("output_threshold_pct_rise")) / 100
    lo = float(lib.attr("slew_lower_threshold_pct_rise")) / 100
    hi = float(lib.attr("slew_upper_threshold_pct_rise")) / 100
    derate = float(lib.attr("slew_derate_from_library", 1))
    ramp = max(_ramp(i.point[0], lib) for i in insts)
    settle = SETTLE[0] + SETTLE[1] * max(i.point[1] for i in insts)
    for attempt in range(MAX_TRIES):
        w = ramp + settle * 2 ** attempt
        deck, saves = tran_deck(lib, cell, netlist, corner, insts, w)
        # the stop time a little past the window: ngspice can fail with "timestep too small" when the stop
        # time falls on a window's end exactly (seen on lode_nor2_1)
        res = sim.run(deck + sim.control(tran=(TMAX, (T0 + w) * 1.002, TMAX), saves=saves), run_dir,
                      f"{cell.name}_{corner}_tran")
        t = res.t
        out, unsettled = {}, []
        a, b = T0, T0 + w
        for k, it in enumerate(insts):
            m = out.setdefault((it.related, it.side, it.point, it.out, it.positive), Measured())
            r = _ramp(it.point[0], lib)
            vin, iin, idd = res.wave[f"v({it.related.lower()}_{k})"], res.wave[f"i(vin_{k})"], res.wave[f"i(vdd_{k})"]
            i_static = idd[0]                   # the DC start's supply current (leakage)
            q_in = wave.integral(t, iin, a, b)
            m.cin["rise" if it.in_rise else "fall"] = (-q_in if it.in_rise else q_in) / v * 1e12
            if it.out is None:
                continue
            y = res.wave[f"v({it.out.lower()}_{k})"]
            out_rise = it.in_rise == it.positive
            e = "rise" if out_rise else "fall"
            if abs(wave.value_at(t, y, b) - (v if out_rise else 0.0)) > SETTLED * v:
                unsettled.append(k)
                continue
            t_in = wave.crossing(t, vin, dth * v, it.in_rise, a - 1e-15, b)
            t_out = wave.crossing(t, y, oth * v, out_rise, a, b)
            t_lo = wave.crossing(t, y, (lo if out_rise else hi) * v, out_rise, a, b)
            t_hi = wave.crossing(t, y, (hi if out_rise else lo) * v, out_rise, a, b)
            if None in (t_in, t_out, t_lo, t_hi):
                raise sim.BenchError(f"{cell.name} {corner} {it}: no output {e} edge")
            m.delay[e] = (t_out - t_in) * 1e9
            m.transition[e] = (t_hi - t_lo) * 1e9 / derate
            # energy window: from the input edge until the input ramp has ended and the output is within
            # ENERGY_BAND of its rail, plus ENERGY_AFTER (some cells' supply current decays slowly, ~1/t,
            # after an edge: a window of fixed length would make the value depend on that length)
            e_end = min(b, max(a + r, wave.settled(t, y, v if out_rise else 0.0, ENERGY_BAND * v, a, b))
                        + ENERGY_AFTER)
            energy = -v * (wave.integral(t, idd, a, e_end) - i_static * (e_end - a))
            if out_rise:                        # the load's charge came from the supply: not internal
                energy -= it.point[1] * 1e-12 * v * (wave.value_at(t, y, e_end) - wave.value_at(t, y, a))
            m.energy[e] = energy * 1e12
        if not unsettled:
            return {Inst(*key): m for key, m in out.items()}
        insts_bad = [insts[k] for k in unsettled]
    raise sim.BenchError(f"{cell.name} {corner}: outputs not settled after {MAX_TRIES} windows: {insts_bad[:3]}")


def measure_dc(cell, netlist: Path, corner: str, run_dir: Path) -> list[tuple[dict, float, dict]]:
    """[(input state, supply power pW, {output: V})] for every input state, one instance each."""
    v = sim.CORNERS[corner].vdd
    ins, outs = libview.inputs_outputs(cell)
    ports = sim.subckt_ports(netlist, cell.name)
    sts = list(libview.states(ins))
    L = [sim.deck_head(corner, f"{cell.name} DC states"), f".include {netlist}\n"]
    vec = []
    for k, st in enumerate(sts):
        node = {"VDD": f"vdd_{k}", "VSS": "0"}
        node.update({p: f"{p.lower()}_{k}" for p in ins + outs})
        L.append(f"X{k} {' '.join(node[p.upper()] if p.upper() in node else node[p] for p in ports)} {cell.name}\n")
        L.append(f"Vdd_{k} vdd_{k} 0 {v}\n")
        L += [f"Vs_{p.lower()}_{k} {p.lower()}_{k} 0 {v if st[p] else 0}\n" for p in ins]
        vec += [f"vdd_{k}#branch"] + [f"v({o.lower()}_{k})" for o in outs]
    res = sim.run("".join(L) + sim.control(op_vectors=vec), run_dir, f"{cell.name}_{corner}_dc")
    out = []
    for k, st in enumerate(sts):
        try:
            p = -res.op[f"vdd_{k}#branch"] * v * 1e12
            vo = {o: res.op[f"v({o.lower()}_{k})"] for o in outs}
        except KeyError as e:
            raise sim.BenchError(f"{cell.name} {corner}: no operating point value {e}") from None
        out.append((st, p, vo))
    return out


def _covers(group, it: Inst) -> bool:
    """The group is of this instance's input and its `when` (if any) holds in the instance's side state."""
    if group.attr("related_pin") != it.related:
        return False
    when = group.attr("when")
    return not when or libview.evaluate(when, dict(it.side)) == 1


def _sense_ok(timing, positive: bool) -> bool:
    s = timing.attr("timing_sense")
    return s == "non_unate" or s == ("positive_unate" if positive else "negative_unate")


def compare(lib, cell, tran: dict, dc: list, tol: Tols = Tols()) -> list[str]:
    """Every difference between the Liberty cell and the measurements, as readable lines (empty: agrees)."""
    name = cell.name
    bad = []
    ins, outs = libview.inputs_outputs(cell)
    v = float(lib.attr("nom_voltage"))
    # function and leakage, per input state
    for st, p, vo in dc:
        for o in outs:
            want = libview.evaluate(cell.group("pin", o).attr("function"), st)
            if abs(vo[o] - want * v) > 0.1 * v:
                bad.append(f"{name} {o} = {vo[o]:.3f} V in state {st}, function says {want}")
    groups = cell.groups("leakage_power")
    for st, p, _ in dc:
        g = [x for x in groups if libview.evaluate(x.attr("when"), st) == 1] if groups else []
        if len(groups) and len(g) != 1:
            bad.append(f"{name} leakage: {len(g)} leakage_power groups for state {st} (one expected)")
        elif g and off(p, g[0].num("value"), tol.leakage):
            bad.append(f"{name} leakage {g[0].attr('when')}: Liberty {g[0].num('value'):.4g} pW, measured {p:.4g}")
    mean = sum(p for _, p, _ in dc) / len(dc)
    if off(mean, cell.num("cell_leakage_power"), tol.leakage):
        bad.append(f"{name} cell_leakage_power {cell.num('cell_leakage_power'):.4g} pW, mean of states {mean:.4g}")
    # pin capacitance: the worst state of the other inputs at the capacitance point
    _, cap = grid_points(cell) if tran else (None, None)
    for p in ins if tran else []:
        pin = cell.group("pin", p)
        for e in ("rise", "fall"):
            meas = max(m.cin[e] for it, m in tran.items() if it.related == p and it.point == cap)
            lib_c = pin.num(f"{e}_capacitance")
            if off(meas, lib_c, tol.capacitance):
                bad.append(f"{name} {p} {e}_capacitance: Liberty {lib_c * 1e3:.4g} fF, worst state {meas * 1e3:.4g} fF")
        lib_c, meas = pin.num("capacitance"), max(m.cin[e] for it, m in tran.items() if it.related == p
                                                  and it.point == cap for e in ("rise", "fall"))
        if off(meas, lib_c, tol.capacitance):
            bad.append(f"{name} {p} capacitance: Liberty {lib_c * 1e3:.4g} fF, worst state and edge {meas * 1e3:.4g} fF")
    # timing and internal power: every sensitizing state covered by a group of its sense; each group's
    # tables equal the worst of the states it covers
    arcs = [it for it in tran if it.out is not None]
    for o in outs:
        pin = cell.group("pin", o)
        timings, powers = pin.groups("timing"), pin.groups("internal_power")
        for it in arcs:
            if it.out != o:
                continue
            if not any(_covers(g, it) and _sense_ok(g, it.positive) for g in timings):
                bad.append(f"{name} {it.related}->{o} in state {dict(it.side)} "
                           f"({'positive' if it.positive else 'negative'}): no timing group covers it")
            if not any(_covers(g, it) for g in powers):
                bad.append(f"{name} {it.related}->{o} in state {dict(it.side)}: no internal_power group covers it")
        for g in timings:
            cov = [it for it in arcs if it.out == o and _covers(g, it)]
            wrong = [it for it in cov if not _sense_ok(g, it.positive)]
            if wrong:
                bad.append(f"{name} {g.attr('related_pin')}->{o} when {g.attr('when')!r}: timing_sense "
                           f"{g.attr('timing_sense')} but measured {'positive' if wrong[0].positive else 'negative'} "
                           f"in state {dict(wrong[0].side)}")
                continue
            bad += _tables(name, o, g, cov, tran, (("cell_rise", "delay", "rise", tol.delay),
                                                   ("cell_fall", "delay", "fall", tol.delay),
                                                   ("rise_transition", "transition", "rise", tol.transition),
                                                   ("fall_transition", "transition", "fall", tol.transition)))
        for g in powers:
            cov = [it for it in arcs if it.out == o and _covers(g, it)]
            bad += _tables(name, o, g, cov, tran, (("rise_power", "energy", "rise", tol.energy),
                                                   ("fall_power", "energy", "fall", tol.energy)))
    return bad


def _tables(name, o, g, cov, tran, entries) -> list[str]:
    bad = []
    label = f"{name} {g.attr('related_pin')}->{o}" + (f" when {g.attr('when')}" if g.attr("when") else "")
    if not cov:
        return [f"{label}: {g.kind} group covers no sensitizing state"]
    for pt in sorted({it.point for it in cov}):
        for table, qty, edge, tl in entries:
            vals = [getattr(tran[it], qty).get(edge) for it in cov if it.point == pt]
            vals = [x for x in vals if x is not None]
            if not vals:
                bad.append(f"{label} {table} at {pt}: the output never makes a {edge} edge")
                continue
            meas = max(vals)
            lib_v = libview.table_at(g, table, *pt)
            if off(meas, lib_v, tl):
                bad.append(f"{label} {table} at (slew {pt[0]} ns, load {pt[1]} pF): Liberty {lib_v:.5g}, "
                           f"measured {meas:.5g} (worst of {len(vals)} state(s)), {100 * (lib_v / meas - 1):+.1f} %")
    return bad


def check_cell(lib, cell_name: str, netlist: Path, corner: str, run_dir: Path, tol: Tols = Tols()) -> list[str]:
    cell = lib.group("cell", cell_name)
    ins, _ = libview.inputs_outputs(cell)
    tran = measure_tran(lib, cell, netlist, corner, run_dir) if ins else {}
    dc = measure_dc(cell, netlist, corner, run_dir)
    return compare(lib, cell, tran, dc, tol)
