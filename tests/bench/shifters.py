"""Level shifters and the isolation cell: every Liberty entry re-measured on the extracted netlists, with
more than one supply.

The isolation cell has one supply: its tables, capacitances and leakage go through comb.py unchanged. The
level shifters (and the isolation cell's power-intent attributes) go through the benches here:

Voltages. Every supply comes from the Liberty's own `voltage_map`, checked first against the corner as the
spec states it (sim.CORNERS: typ VDD 1.20 V / VDDH 3.30 V / 25 C, slow 1.08 V / 3.00 V / 125 C), so the
delays are measured at both supplies' corner values. An input swings to the voltage its Liberty pin states
(`input_signal_level`, else `related_power_pin`), an output is measured against the voltage of its
`related_power_pin`: delay thresholds are the header's percentages of the INPUT swing (input) and of the
OUTPUT supply (output), slew thresholds those of the pin's own swing.

Transient (states and grid points from comb.instances / comb.grid_points, as comb.py, and the two table
corners these leave out, fastest and slowest slew at the largest load: instances(); one instance per
state and grid point with its own supply sources; the instances of one grid point share one transient, so a
slow ramp or a large load does not stretch the others' simulated time; the related input rises at T0, falls
at T0 + W). Per instance and window:
- delay and transition as above;
- internal energy PER SUPPLY: -V_s x (charge of supply s in the window) minus the static current of s over
  the window (the DC current of the state before the output's delay crossing, of the state after it from
  then on; from the DC operating points below), minus C_load x V_s x (output step) on the output's own
  supply for a rising output;
- input capacitance: the input source's charge in its edge's window / the input swing.
A window counts as settled only when the output is within SETTLED of its rail AND every supply's mean
current over the window's last DT, less what still flows into the load, is within I_SETTLED of its DC value
in the new state (or the charge that could still come, that current x the window, is worth less than
SETTLE_SHARE of the energy tolerance): an output that has settled says nothing about the other node of a
cross-coupled pair, still moving and drawing charge. Unsettled: the window doubles (MAX_TRIES).
Tables are compared as in comb.py (the worst state a group covers); every internal_power group must name a
power pg_pin (related_pg_pin) and is compared with that supply's energy; every power pg_pin needs a group.

DC (one instance per input state, outputs open): leakage per state and per supply (each `leakage_power`
group by its `when` and `related_pg_pin`), cell_leakage_power (mean over states of the total), `function`,
and which supply each output's high level really is. The same cell is also solved at the four corners of
its input_voltage_range x output_voltage_range: the output must be right at each.

Netlist (ports, devices, R networks joined): the pg_pins are exactly the netlist's supply ports; an input's
related_power_pin / related_ground_pin are the body nets of the PMOS / NMOS its gates drive; every net that
carries more than the VDD voltage (a VDDH pin, a pin whose level is VDDH) touches only thick-oxide (hv)
devices. Layout (GDS): the pg_pin with std_cell_main_rail is the Metal1 pin across the cell's top edge.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import comb, libview, sim, wave

T0 = comb.T0
SETTLE = (3.0e-9, 40e-9)   # s, s/pF: settling allowance after the slowest ramp (x2 per retry, MAX_TRIES)
MAX_TRIES = 4
SETTLED = comb.SETTLED     # output within this fraction of its swing of its rail at a window's end
I_SETTLED = 1e-9           # A: every supply current within this of its DC value at a window's end, or
SETTLE_SHARE = 0.5         # the charge still to come worth at most this share of the energy tolerance
TMAX = comb.TMAX           # s, largest step (10 ps everywhere made lode_lsdn_1's 19 ps rise transition at typ
                           # 6.8 % long) ...
TMAX_LONG = 10e-12         # ... except in a long window (window / STEPS_PER_WINDOW, at most this), while every
STEPS_PER_WINDOW = 2000    # measured delay and transition spans at least MIN_POINTS simulator points (else the
MIN_POINTS = 40            # step halves, down to TMAX)
DT = 100e-12              # s: supply current and output slope at a window's end: means over this interval
RAIL_TOL = 0.02            # an output's high level names its supply when within 2 % of that supply's voltage


# ------------------------------------------------------------------ what the Liberty states
def voltage_map(lib) -> dict[str, float]:
    return {a[0]: float(a[1]) for a in lib.complex.get("voltage_map", [])}


def header_problems(lib, corner: str) -> list[str]:
    """The header's supplies and temperature are the corner's as the spec states it."""
    c = sim.CORNERS[corner]
    vm, bad = voltage_map(lib), []
    for name, want in (("VDD", c.vdd), ("VDDH", c.vddh), ("VSS", 0.0)):
        if name not in vm:
            bad.append(f"header: no voltage_map for {name}")
        elif abs(vm[name] - want) > 1e-6:
            bad.append(f"header: voltage_map {name} {vm[name]} V, the {corner} corner is {want} V")
    for attr, want in (("nom_voltage", c.vdd), ("nom_temperature", c.temp)):
        if lib.attr(attr) is None or abs(float(lib.attr(attr)) - want) > 1e-6:
            bad.append(f"header: {attr} {lib.attr(attr)}, the {corner} corner is {want}")
    return bad


@dataclass
class Levels:
    """A cell's supplies and pin swings as its Liberty states them."""
    pg: dict            # pg pin -> (pg_type, voltage_name, voltage)
    swing: dict         # signal pin -> voltage (input: its signal level; output: its related power pin's)

    @property
    def powers(self) -> list[str]:
        return [p for p, (t, _, _) in self.pg.items() if "ground" not in t]


def levels(lib, cell) -> Levels:
    vm = voltage_map(lib)
    pg = {}
    for g in cell.groups("pg_pin"):
        vn = g.attr("voltage_name")
        if vn not in vm:
            raise sim.BenchError(f"{cell.name} pg_pin {g.name}: voltage_name {vn} has no voltage_map")
        pg[g.name] = (g.attr("pg_type", ""), vn, vm[vn])
    if not pg:
        raise sim.BenchError(f"{cell.name}: no pg_pin")
    swing = {}
    for p in cell.groups("pin"):
        src = (p.attr("input_signal_level") if p.attr("direction") == "input" else None) or p.attr("related_power_pin")
        if src in pg:
            swing[p.name] = pg[src][2]
        elif src in vm:
            swing[p.name] = vm[src]
        else:
            raise sim.BenchError(f"{cell.name} pin {p.name}: its level {src!r} is neither a pg_pin nor a voltage_map")
    return Levels(pg, swing)


# ------------------------------------------------------------------ what the netlist is
@dataclass
class Netlist:
    ports: list[str]
    devices: list[tuple]            # (name, d, g, s, b, model), nets already joined through resistors
    net_of: dict = field(default_factory=dict)

    def touching(self, net: str, terminals=(0, 1, 2, 3)) -> list[tuple]:
        return [d for d in self.devices if any(d[1 + k] == net for k in terminals)]


def read_netlist(path: Path, cell: str) -> Netlist:
    """Devices of `.SUBCKT cell` with every node mapped to its net: nodes joined by R elements are one net,
    named by the port among them (kpex splits a net into sub-nodes joined by resistors)."""
    text = Path(path).read_text().replace("\n+", " ")
    m = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", text)
    if not m:
        raise sim.BenchError(f".SUBCKT {cell} not in {path}")
    ports = [p for p in m.group(1).split() if "=" not in p]
    parent: dict[str, str] = {}

    def find(n):
        while parent.setdefault(n, n) != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    raw = []
    for line in m.group(2).splitlines():
        t = line.split()
        if not t:
            continue
        if t[0][0] in "Rr":
            a, b = find(t[1]), find(t[2])
            if a != b:
                parent[a] = b
        elif t[0][0] in "Xx" and len(t) >= 6:
            raw.append((t[0], t[1], t[2], t[3], t[4], t[5]))
    root_port = {}
    for p in ports:
        r = find(p)
        if r in root_port:
            raise sim.BenchError(f"{cell}: ports {root_port[r]} and {p} are one net in {path}")
        root_port[r] = p

    def net(n):
        return root_port.get(find(n), find(n))
    devs = [(d[0], net(d[1]), net(d[2]), net(d[3]), net(d[4]), d[5]) for d in raw]
    return Netlist(ports, devs, {n: net(n) for n in parent})


def _is_p(model: str) -> bool:
    return "pmos" in model.lower()


def _is_hv(model: str) -> bool:
    return "_hv_" in model.lower()


# ------------------------------------------------------------------ what the layout is
def main_rail(gds: Path, cell: str) -> str | None:
    """The label on the Metal1 pin that spans the cell's width along its top edge (the row's rail)."""
    import gdstk
    from lodechain.rules import layer
    c = next((x for x in gdstk.read_gds(str(gds)).cells if x.name == cell), None)
    if c is None:
        raise sim.BenchError(f"{cell} not in {gds}")
    bnd = [p.bounding_box() for p in c.polygons if (p.layer, p.datatype) == layer("prBoundary.boundary")]
    if not bnd:
        raise sim.BenchError(f"{cell}: no prBoundary in {gds}")
    (x0, y0), (x1, y1) = bnd[0]
    pin, txt = layer("Metal1.pin"), layer("Metal1.text")
    for p in c.polygons:
        if (p.layer, p.datatype) != pin:
            continue
        (a, b), (e, f) = p.bounding_box()
        if a <= x0 + 1e-6 and e >= x1 - 1e-6 and b < y1 < f:
            for lab in c.labels:
                if (lab.layer, lab.texttype) == txt and a <= lab.origin[0] <= e and b <= lab.origin[1] <= f:
                    return lab.text
    return None


# ------------------------------------------------------------------ transient
@dataclass
class Measured:
    delay: dict = field(default_factory=dict)       # output edge -> ns
    transition: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)      # (supply, output edge) -> pJ
    cin: dict = field(default_factory=dict)         # input edge -> pF


def _ramp(slew_ns: float, lib) -> float:
    return comb._ramp(slew_ns, lib)


def _nodes(cell, lv: Levels, k: int) -> dict:
    ins, outs = libview.inputs_outputs(cell)
    node = {p: ("0" if "ground" in t else f"{p.lower()}_{k}") for p, (t, _, _) in lv.pg.items()}
    node.update({p: f"{p.lower()}_{k}" for p in ins + outs})
    return node


def _inst_line(cell, ports, node, k) -> str:
    missing = [p for p in ports if p not in node]
    if missing:
        raise sim.BenchError(f"{cell.name}: netlist ports {missing} are neither pins nor pg_pins of the Liberty cell")
    return f"X{k} {' '.join(node[p] for p in ports)} {cell.name}\n"


def tran_deck(lib, cell, lv: Levels, netlist: Path, corner: str, insts, window: float) -> tuple[str, list[str]]:
    ins, outs = libview.inputs_outputs(cell)
    ports = sim.subckt_ports(netlist, cell.name)
    L = [sim.deck_head(corner, f"{cell.name} transient", hv=True), f".include {netlist}\n"]
    saves = []
    for k, it in enumerate(insts):
        node = _nodes(cell, lv, k)
        L.append(_inst_line(cell, ports, node, k))
        for s in lv.powers:
            L.append(f"V{s.lower()}_{k} {node[s]} 0 {lv.pg[s][2]}\n")
            saves.append(f"i(v{s.lower()}_{k})")
        vi = lv.swing[it.related]
        r = _ramp(it.point[0], lib)
        a = node[it.related]
        L.append(f"Vin_{k} {a} 0 PWL(0 0 {T0:.10g} 0 {T0 + r:.10g} {vi} {T0 + window:.10g} {vi} "
                 f"{T0 + window + r:.10g} 0)\n")
        for q, val in it.side:
            L.append(f"Vs_{q.lower()}_{k} {node[q]} 0 {lv.swing[q] if val else 0}\n")
        for o in outs:
            c = it.point[1] if (o == it.out or it.out is None) else 1e-6
            L.append(f"Cl_{o.lower()}_{k} {node[o]} 0 {c * 1e-12:.6g}\n")
        saves += [f"v({a})", f"i(vin_{k})"] + [f"v({node[o]})" for o in outs]
    return "".join(L), saves


def instances(cell) -> list:
    """comb.instances, plus every sensitizing state at the table corners comb.grid_points leaves out (fastest
    and slowest slew at the largest load: the longest windows, where a characterizer's static-current error
    grows with the window)."""
    # comb.instances gives each state twice (one instance per input edge, each from DC); this bench makes both
    # edges in one instance, so it keeps one of them
    base = [it for it in comb.instances(cell) if it.in_rise]
    for pin in cell.groups("pin"):
        for t in pin.groups("timing"):
            i1, i2, _ = t.table("cell_rise")
            extra = [(i1[0], i2[-1]), (i1[-1], i2[-1])]
            break
        else:
            continue
        break
    else:
        return base
    have = set(base)
    more = []
    for it in base:
        if it.out is None:
            continue
        for pt in extra:
            n = comb.Inst(it.related, it.side, pt, it.out, it.positive)
            if n not in have:
                have.add(n)
                more.append(n)
    return base + more


def _static(dc: list, state: dict, supply: str) -> float:
    """DC current (A, into the cell) of `supply` in the input state."""
    for st, cur, _ in dc:
        if st == state:
            return cur[supply]
    raise sim.BenchError(f"no DC point for state {state}")


def measure_tran(lib, cell, lv: Levels, netlist: Path, corner: str, run_dir: Path, dc: list,
                 tol: comb.Tols = comb.Tols(), tmax: float | None = None) -> dict:
    """Measured values of every instance (instances()). The instances of one grid point share a transient
    and its window (a slow ramp or a large load does not stretch the others' simulated time)."""
    insts = instances(cell)
    out = {}
    for pt in sorted({i.point for i in insts}):
        out.update(_measure_group(lib, cell, lv, netlist, corner, run_dir, dc, tol, tmax,
                                  [i for i in insts if i.point == pt]))
    return out


def _measure_group(lib, cell, lv, netlist, corner, run_dir, dc, tol, tmax, insts) -> dict:
    dth = float(lib.attr("input_threshold_pct_rise")) / 100
    oth = float(lib.attr("output_threshold_pct_rise")) / 100
    lo = float(lib.attr("slew_lower_threshold_pct_rise")) / 100
    hi = float(lib.attr("slew_upper_threshold_pct_rise")) / 100
    derate = float(lib.attr("slew_derate_from_library", 1))
    ramp = max(_ramp(i.point[0], lib) for i in insts)
    settle = SETTLE[0] + SETTLE[1] * max(i.point[1] for i in insts)
    widen, step = 0, tmax
    while True:
        w0 = ramp + settle * 2 ** widen
        if step is None:    # a long window starts with a longer largest step (MIN_POINTS then decides)
            step = min(TMAX_LONG, max(TMAX, w0 / STEPS_PER_WINDOW))
        # the window on a half step: ngspice 45 stopped ("Timestep too small") when the PWL corner at T0 + W
        # fell on a multiple of the largest step (W = 20 ns, 2 ps)
        w = (round(w0 / step) + 0.5) * step
        deck, saves = tran_deck(lib, cell, lv, netlist, corner, insts, w)
        res = sim.run(deck + sim.control(tran=(step, T0 + 2 * w, step), saves=saves), run_dir,
                      f"{cell.name}_{corner}_tran")
        t = res.t
        out, unsettled, coarse = {}, [], []
        for k, it in enumerate(insts):
            m = Measured()
            vi = lv.swing[it.related]
            node = _nodes(cell, lv, k)
            vin, iin = res.wave[f"v({node[it.related]})"], res.wave[f"i(vin_{k})"]
            for win, (a, b) in enumerate(((T0, T0 + w), (T0 + w, T0 + 2 * w))):
                in_rise = win == 0
                before = {**dict(it.side), it.related: 0 if in_rise else 1}
                after = {**dict(it.side), it.related: 1 if in_rise else 0}
                q_in = wave.integral(t, iin, a, b)
                m.cin["rise" if in_rise else "fall"] = (-q_in if in_rise else q_in) / vi * 1e12
                out_rise = it.out is not None and in_rise == it.positive
                rel = cell.group("pin", it.out).attr("related_power_pin") if it.out else None
                for s in lv.powers:
                    i_s = -res.wave[f"i(v{s.lower()}_{k})"]          # into the cell
                    # mean over the window's last DT: a point value rings (trapezoidal integration, +-6 nA
                    # about the mean at slow on lode_lsup_1)
                    i_end = wave.integral(t, i_s, b - DT, b) / DT
                    if out_rise and s == rel:     # less what it still puts into the load
                        y = res.wave[f"v({node[it.out]})"]
                        i_end -= it.point[1] * 1e-12 * (wave.value_at(t, y, b) - wave.value_at(t, y, b - DT)) / DT
                    d_i = abs(i_end - _static(dc, after, s))
                    # the charge still to come is below |d_i| x window: settled when that is below I_SETTLED, or
                    # its energy below SETTLE_SHARE of the energy tolerance of what the window drew
                    e_win = lv.pg[s][2] * abs(wave.integral(t, i_s, a, b))
                    if d_i > I_SETTLED and lv.pg[s][2] * d_i * (b - a) > SETTLE_SHARE * max(
                            tol.energy[0] * e_win, tol.energy[1] * 1e-12):
                        unsettled.append((k, win, s, i_end))
                if it.out is None:
                    continue
                vo = lv.swing[it.out]
                y = res.wave[f"v({node[it.out]})"]
                e = "rise" if out_rise else "fall"
                end = wave.value_at(t, y, b)
                if abs(end - (vo if out_rise else 0.0)) > SETTLED * vo:
                    unsettled.append((k, win, it.out, end))
                    continue
                t_in = wave.crossing(t, vin, dth * vi, in_rise, a - 1e-15, b)
                t_out = wave.crossing(t, y, oth * vo, out_rise, a, b)
                t_lo = wave.crossing(t, y, (lo if out_rise else hi) * vo, out_rise, a, b)
                t_hi = wave.crossing(t, y, (hi if out_rise else lo) * vo, out_rise, a, b)
                if None in (t_in, t_out, t_lo, t_hi):
                    raise sim.BenchError(f"{cell.name} {corner} {it}: no {e} edge in window {win + 1}")
                m.delay[e] = (t_out - t_in) * 1e9
                m.transition[e] = (t_hi - t_lo) * 1e9 / derate
                if step > TMAX and min(((t >= x) & (t <= y)).sum() for x, y in
                                       (sorted((t_in, t_out)), (min(t_lo, t_hi), max(t_lo, t_hi)))) < MIN_POINTS:
                    coarse.append((k, win, e))
                for s in lv.powers:
                    i_s = -res.wave[f"i(v{s.lower()}_{k})"]          # into the cell
                    q = wave.integral(t, i_s, a, b)
                    q -= _static(dc, before, s) * (t_out - a) + _static(dc, after, s) * (b - t_out)
                    energy = lv.pg[s][2] * q
                    if out_rise and s == rel:
                        energy -= it.point[1] * 1e-12 * lv.pg[s][2] * (end - wave.value_at(t, y, a))
                    m.energy[(s, e)] = energy * 1e12
            out[it] = m
        if coarse:
            step = max(TMAX, step / 2)
        elif unsettled:
            widen += 1
            if widen == MAX_TRIES:
                raise sim.BenchError(f"{cell.name} {corner}: not settled after {MAX_TRIES} windows: {unsettled[:6]}")
        else:
            return out


# ------------------------------------------------------------------ DC
def _ranges(cell) -> tuple | None:
    r_in, r_out = cell.complex.get("input_voltage_range"), cell.complex.get("output_voltage_range")
    if not r_in or not r_out:
        return None
    return tuple(float(x) for x in r_in[0]), tuple(float(x) for x in r_out[0])


def measure_dc(lib, cell, lv: Levels, netlist: Path, corner: str, run_dir: Path):
    """(states, range points, mid points), each instance solved on its own:
    states: [(input state, {supply: current A into the cell}, {output: V})] at the corner's voltages;
    range points: [(v_in, v_out, input state, {output: V})] at the corners of the cell's input x output
    voltage range (the input level's supply, if it is a pg pin, at v_in; the output's supply at v_out);
    mid points (isolation cells): [(pin, level, {output: V})], that pin at 0 or 1 and every other input at
    half its swing (a data input left floating by a domain that is off)."""
    ins, outs = libview.inputs_outputs(cell)
    ports = sim.subckt_ports(netlist, cell.name)
    sts = list(libview.states(ins))
    jobs = [("state", st, None) for st in sts]
    rng = _ranges(cell)
    if rng:
        a_pin = cell.group("pin", ins[0])
        src_in = a_pin.attr("input_signal_level") or a_pin.attr("related_power_pin")
        src_out = cell.group("pin", outs[0]).attr("related_power_pin")
        jobs += [("range", st, (vi, vo, src_in, src_out)) for vi in rng[0] for vo in rng[1] for st in sts]
    if cell.attr("is_isolation_cell") == "true":
        jobs += [("mid", {q: (lvl if q == p else 0.5) for q in ins}, (p, lvl)) for p in ins for lvl in (0, 1)]
    L = [sim.deck_head(corner, f"{cell.name} DC states", hv=True), f".include {netlist}\n"]
    vec = []
    for k, (kind, st, r) in enumerate(jobs):
        node = _nodes(cell, lv, k)
        L.append(_inst_line(cell, ports, node, k))
        volt = {s: lv.pg[s][2] for s in lv.powers}
        swing = dict(lv.swing)
        if kind == "range":
            vi, vo, src_in, src_out = r
            if src_in in volt:
                volt[src_in] = vi
            volt[src_out] = vo
            swing.update({p: vi for p in ins})
        for s in lv.powers:
            L.append(f"V{s.lower()}_{k} {node[s]} 0 {volt[s]}\n")
            vec.append(f"v{s.lower()}_{k}#branch")
        L += [f"Vs_{p.lower()}_{k} {node[p]} 0 {swing[p] * st[p]:.6g}\n" for p in ins]
        vec += [f"v({node[o]})" for o in outs]
    res = sim.run("".join(L) + sim.control(op_vectors=vec), run_dir, f"{cell.name}_{corner}_dc")
    states, ranges, mids = [], [], []
    for k, (kind, st, r) in enumerate(jobs):
        node = _nodes(cell, lv, k)
        try:
            cur = {s: -res.op[f"v{s.lower()}_{k}#branch"] for s in lv.powers}
            vo = {o: res.op[f"v({node[o]})"] for o in outs}
        except KeyError as e:
            raise sim.BenchError(f"{cell.name} {corner}: no operating point value {e}") from None
        if kind == "range":
            ranges.append((r[0], r[1], st, vo))
        elif kind == "mid":
            mids.append((r[0], r[1], vo))
        else:
            states.append((st, cur, vo))
    return states, ranges, mids


# ------------------------------------------------------------------ comparisons
def attribute_problems(lib, cell, lv: Levels, net: Netlist, dc: list, ranges: list, mids: list,
                       rail: str | None) -> list[str]:
    """Power intent against what the circuit does."""
    name, bad = cell.name, []
    ins, outs = libview.inputs_outputs(cell)
    vm = voltage_map(lib)
    vdd = vm.get("VDD", 0.0)
    signal = set(ins + outs)
    supplies = [p for p in net.ports if p not in signal]
    # pg pins: exactly the netlist's supply ports, each named for its own voltage, ground at 0 V
    if sorted(lv.pg) != sorted(supplies):
        bad.append(f"{name}: pg_pins {sorted(lv.pg)}, the netlist's supply ports are {sorted(supplies)}")
    for p, (typ, vn, v) in lv.pg.items():
        if vn != p:
            bad.append(f"{name} pg_pin {p}: voltage_name {vn} (the port is {p})")
        if (v == 0) != ("ground" in typ) or typ not in ("primary_power", "primary_ground"):
            bad.append(f"{name} pg_pin {p}: pg_type {typ} at {v} V")
    mains = [g.name for g in cell.groups("pg_pin") if g.attr("std_cell_main_rail") == "true"]
    if mains != ([rail] if rail else []):
        bad.append(f"{name}: std_cell_main_rail on {mains}, the Metal1 rail along the top edge is {rail}")
    # thick oxide wherever a net is above VDD
    high = {p for p, (_, _, v) in lv.pg.items() if v > vdd + 1e-6} | {p for p in signal if lv.swing[p] > vdd + 1e-6}
    for p in sorted(high):
        thin = [d[0] for d in net.touching(p) if not _is_hv(d[5])]
        if thin:
            bad.append(f"{name} {p} is at {lv.pg[p][2] if p in lv.pg else lv.swing[p]} V but touches thin-oxide devices {thin}")
    # inputs: their gates' body nets
    for p in ins:
        pin = cell.group("pin", p)
        gated = [d for d in net.devices if d[2] == p]
        if not gated:
            bad.append(f"{name} {p}: drives no gate in the netlist")
            continue
        for want, attr in (({d[4] for d in gated if _is_p(d[5])}, "related_power_pin"),
                           ({d[4] for d in gated if not _is_p(d[5])}, "related_ground_pin")):
            if want and {pin.attr(attr)} != want:
                bad.append(f"{name} {p} {attr} {pin.attr(attr)}, its gates' bodies are on {sorted(want)}")
    # outputs: the supply their high level is, ground their low level
    for o in outs:
        pin = cell.group("pin", o)
        highs = [vo[o] for st, _, vo in dc if libview.evaluate(pin.attr("function"), st) == 1]
        lows = [vo[o] for st, _, vo in dc if libview.evaluate(pin.attr("function"), st) == 0]
        if highs:
            meas = min(highs)
            on = [s for s in lv.powers if abs(meas - lv.pg[s][2]) <= RAIL_TOL * lv.pg[s][2]]
            if on != [pin.attr("related_power_pin")]:
                bad.append(f"{name} {o} related_power_pin {pin.attr('related_power_pin')}, its high level "
                           f"{meas:.3f} V is the supply of {on or 'no pg_pin'}")
        gnd = [s for s, (t, _, _) in lv.pg.items() if "ground" in t]
        if lows and (max(abs(x) for x in lows) > RAIL_TOL * vdd or pin.attr("related_ground_pin") not in gnd):
            bad.append(f"{name} {o} related_ground_pin {pin.attr('related_ground_pin')}, low level {max(lows):.3f} V")
        pdf = pin.attr("power_down_function")
        if pdf is not None:
            want = sorted(["!" + s for s in lv.powers] + [s for s in lv.pg if s not in lv.powers])
            got = sorted(x.strip() for x in pdf.split("+"))
            if got != want:
                bad.append(f"{name} {o} power_down_function {pdf!r}, the cell's pg_pins give {' + '.join(want)}")
    # level shifter
    shifter = cell.attr("is_level_shifter") == "true"
    data = [p for p in ins if cell.group("pin", p).attr("level_shifter_data_pin") == "true"]
    levels_differ = len({round(lv.swing[p], 6) for p in signal}) > 1
    if shifter != levels_differ:
        bad.append(f"{name}: is_level_shifter {cell.attr('is_level_shifter')}, pin levels "
                   f"{ {p: lv.swing[p] for p in sorted(signal)} }")
    if shifter:
        vin, vout = lv.swing[ins[0]], lv.swing[outs[0]]
        want = "LH" if vin < vout else "HL"
        if cell.attr("level_shifter_type") != want:
            bad.append(f"{name}: level_shifter_type {cell.attr('level_shifter_type')}, input {vin} V -> output {vout} V")
        if data != ins:
            bad.append(f"{name}: level_shifter_data_pin on {data}, inputs {ins}")
        rng = _ranges(cell)
        if not rng:
            bad.append(f"{name}: no input_voltage_range / output_voltage_range")
        else:
            for (lo_, hi_), v, what in ((rng[0], vin, "input"), (rng[1], vout, "output")):
                if not lo_ <= v <= hi_:
                    bad.append(f"{name}: {what}_voltage_range ({lo_}, {hi_}) leaves out its level at this corner, {v} V")
            for p in ins:
                pr = cell.group("pin", p).complex.get("input_voltage_range")
                if pr and tuple(float(x) for x in pr[0]) != rng[0]:
                    bad.append(f"{name} {p}: input_voltage_range {pr[0]}, the cell's {rng[0]}")
            for vi, vo_, st, vo in ranges:
                for o in outs:
                    want_v = libview.evaluate(cell.group("pin", o).attr("function"), st) * vo_
                    if abs(vo[o] - want_v) > 0.1 * vo_:
                        bad.append(f"{name} at input {vi} V / output supply {vo_} V, state {st}: {o} = "
                                   f"{vo[o]:.3f} V, want {want_v:.3f} V")
    # isolation cell: the enable pin, at one level, holds every output at one value whatever the data pins
    # do (at 0, at 1, or floating at half their swing); at the other level the outputs follow the data pins
    if cell.attr("is_isolation_cell") == "true":
        en = [p for p in ins if cell.group("pin", p).attr("isolation_cell_enable_pin") == "true"]
        dat = [p for p in ins if cell.group("pin", p).attr("isolation_cell_data_pin") == "true"]
        if len(en) != 1 or sorted(dat) != sorted(set(ins) - set(en)):
            bad.append(f"{name}: isolation_cell_enable_pin on {en}, isolation_cell_data_pin on {dat}, inputs {ins}")
        for e in en:
            def lvl_out(st, vo):
                return tuple(round(vo[o] / lv.swing[o]) for o in outs)
            held = [lvl for lvl in (0, 1) if len({lvl_out(st, vo) for st, _, vo in dc if st[e] == lvl}) == 1
                    and len({lvl_out(st, vo) for st, _, vo in dc if st[e] != lvl}) > 1]
            if len(held) != 1:
                bad.append(f"{name}: {e} does not hold the outputs at one level while they follow the data "
                           f"at the other (measured states)")
                continue
            clamp = next(lvl_out(st, vo) for st, _, vo in dc if st[e] == held[0])
            for p, lvl, vo in mids:
                if p == e and lvl == held[0]:
                    got = [vo[o] for o in outs]
                    if any(abs(g - c * lv.swing[o]) > 0.1 * lv.swing[o] for g, c, o in zip(got, clamp, outs)):
                        bad.append(f"{name}: {e} = {lvl} with the data inputs floating at half swing gives "
                                   f"{dict(zip(outs, got))} V, not the clamp value {dict(zip(outs, clamp))}")
    elif any(cell.group("pin", p).attr("isolation_cell_enable_pin") for p in ins):
        bad.append(f"{name}: isolation_cell_enable_pin without is_isolation_cell")
    return bad


def compare(lib, cell, lv: Levels, tran: dict, dc: list, tol: comb.Tols = comb.Tols()) -> list[str]:
    """Tables, capacitance, leakage of a multi-supply cell against the measurements (as comb.compare, per
    supply)."""
    name, bad = cell.name, []
    ins, outs = libview.inputs_outputs(cell)
    for st, _, vo in dc:
        for o in outs:
            want = libview.evaluate(cell.group("pin", o).attr("function"), st)
            if abs(vo[o] - want * lv.swing[o]) > 0.1 * lv.swing[o]:
                bad.append(f"{name} {o} = {vo[o]:.3f} V in state {st}, function says {want}")
    # leakage per state and supply
    groups = cell.groups("leakage_power")
    multi = len(lv.powers) > 1
    for g in groups:
        if g.attr("related_pg_pin") not in (lv.powers if multi else lv.powers + [None]):
            bad.append(f"{name} leakage_power when {g.attr('when')!r}: related_pg_pin {g.attr('related_pg_pin')} "
                       f"is not one of its power pins {lv.powers}")
    for st, cur, _ in dc:
        for s in lv.powers:
            p = cur[s] * lv.pg[s][2] * 1e12
            g = [x for x in groups if libview.evaluate(x.attr("when"), st) == 1
                 and x.attr("related_pg_pin", s if not multi else None) == s]
            if len(g) != 1:
                bad.append(f"{name} leakage of {s}: {len(g)} leakage_power groups for state {st} (one expected)")
            elif comb.off(p, g[0].num("value"), tol.leakage):
                bad.append(f"{name} leakage {s} when {g[0].attr('when')}: Liberty {g[0].num('value'):.4g} pW, "
                           f"measured {p:.4g}")
    mean = sum(sum(cur[s] * lv.pg[s][2] for s in lv.powers) for _, cur, _ in dc) / len(dc) * 1e12
    if comb.off(mean, cell.num("cell_leakage_power"), tol.leakage):
        bad.append(f"{name} cell_leakage_power {cell.num('cell_leakage_power'):.4g} pW, mean of states {mean:.4g}")
    # input capacitance: worst state at the capacitance point
    _, cap = comb.grid_points(cell)
    for p in ins:
        pin = cell.group("pin", p)
        for e in ("rise", "fall"):
            meas = max(m.cin[e] for it, m in tran.items() if it.related == p and it.point == cap)
            lib_c = pin.num(f"{e}_capacitance")
            if comb.off(meas, lib_c, tol.capacitance):
                bad.append(f"{name} {p} {e}_capacitance: Liberty {lib_c * 1e3:.4g} fF, worst state {meas * 1e3:.4g} fF")
        meas = max(m.cin[e] for it, m in tran.items() if it.related == p and it.point == cap for e in ("rise", "fall"))
        if comb.off(meas, pin.num("capacitance"), tol.capacitance):
            bad.append(f"{name} {p} capacitance: Liberty {pin.num('capacitance') * 1e3:.4g} fF, worst {meas * 1e3:.4g} fF")
    # timing and internal power per supply
    arcs = [it for it in tran if it.out is not None]
    for o in outs:
        pin = cell.group("pin", o)
        timings, powers = pin.groups("timing"), pin.groups("internal_power")
        for it in arcs:
            if it.out != o:
                continue
            if not any(comb._covers(g, it) and comb._sense_ok(g, it.positive) for g in timings):
                bad.append(f"{name} {it.related}->{o} in state {dict(it.side)}: no timing group covers it")
            for s in lv.powers:
                if not any(comb._covers(g, it) and g.attr("related_pg_pin", s if not multi else None) == s
                           for g in powers):
                    bad.append(f"{name} {it.related}->{o} in state {dict(it.side)}: no internal_power group of {s}")
        for g in timings:
            cov = [it for it in arcs if it.out == o and comb._covers(g, it)]
            wrong = [it for it in cov if not comb._sense_ok(g, it.positive)]
            if wrong:
                bad.append(f"{name} {g.attr('related_pin')}->{o}: timing_sense {g.attr('timing_sense')} but measured "
                           f"{'positive' if wrong[0].positive else 'negative'}")
                continue
            bad += comb._tables(name, o, g, cov, tran, (("cell_rise", "delay", "rise", tol.delay),
                                                        ("cell_fall", "delay", "fall", tol.delay),
                                                        ("rise_transition", "transition", "rise", tol.transition),
                                                        ("fall_transition", "transition", "fall", tol.transition)))
        for g in powers:
            s = g.attr("related_pg_pin", lv.powers[0] if not multi else None)
            if s not in lv.powers:
                bad.append(f"{name} {g.attr('related_pin')}->{o} internal_power: related_pg_pin {s} is not a power pin")
                continue
            cov = [it for it in arcs if it.out == o and comb._covers(g, it)]
            per = {it: _SupplyView(tran[it], s) for it in cov}
            bad += [x.replace(" rise_power", f" {s} rise_power").replace(" fall_power", f" {s} fall_power")
                    for x in comb._tables(name, o, g, cov, per, (("rise_power", "energy", "rise", tol.energy),
                                                                 ("fall_power", "energy", "fall", tol.energy)))]
    return bad


class _SupplyView:
    """A Measured seen through one supply: .energy[edge] is that supply's energy (for comb._tables)."""

    def __init__(self, m: Measured, supply: str):
        self.energy = {e: v for (s, e), v in m.energy.items() if s == supply}


# ------------------------------------------------------------------ one cell
def one_supply(cell, lv: Levels) -> bool:
    """A cell comb.py measures unchanged: one power pin and no level shifting."""
    return len(lv.powers) == 1 and cell.attr("is_level_shifter") != "true"


def stimulus(lib, cell_name: str, corner: str) -> tuple:
    """Everything of the Liberty that the measurements depend on (levels, states and grid points, thresholds,
    voltage ranges, isolation): two Liberty files with the same stimulus share one measurement."""
    cell = lib.group("cell", cell_name)
    lv = levels(lib, cell)
    head = tuple(lib.attr(a) for a in ("input_threshold_pct_rise", "output_threshold_pct_rise",
                                       "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                                       "slew_derate_from_library"))
    return (cell_name, corner, repr(sorted(lv.pg.items())), repr(sorted(lv.swing.items())), head,
            tuple(instances(cell)), _ranges(cell), cell.attr("is_isolation_cell"), one_supply(cell, lv))


@dataclass
class Measurement:
    stimulus: tuple
    net: Netlist
    rail: str | None
    dc: list
    ranges: list
    mids: list
    tran: dict | None = None           # multi-supply bench
    comb_tran: dict | None = None      # one supply: comb.py's measurements
    comb_dc: list | None = None


def measure(lib, cell_name: str, netlist: Path, gds: Path, corner: str, run_dir: Path) -> Measurement:
    cell = lib.group("cell", cell_name)
    lv = levels(lib, cell)
    dc, ranges, mids = measure_dc(lib, cell, lv, netlist, corner, run_dir)
    m = Measurement(stimulus(lib, cell_name, corner), read_netlist(netlist, cell_name), main_rail(gds, cell_name),
                    dc, ranges, mids)
    if one_supply(cell, lv):
        ins, _ = libview.inputs_outputs(cell)
        m.comb_tran = comb.measure_tran(lib, cell, netlist, corner, run_dir) if ins else {}
        m.comb_dc = comb.measure_dc(cell, netlist, corner, run_dir)
    else:
        m.tran = measure_tran(lib, cell, lv, netlist, corner, run_dir, dc)
    return m


def problems(lib, cell_name: str, corner: str, m: Measurement, tol: comb.Tols = comb.Tols()) -> list[str]:
    """Every difference between the Liberty cell and the measured circuit (empty: they agree)."""
    if stimulus(lib, cell_name, corner) != m.stimulus:
        raise sim.BenchError(f"{cell_name} {corner}: this Liberty asks for another stimulus; measure it again")
    cell = lib.group("cell", cell_name)
    lv = levels(lib, cell)
    bad = header_problems(lib, corner)
    bad += attribute_problems(lib, cell, lv, m.net, m.dc, m.ranges, m.mids, m.rail)
    if m.comb_dc is not None:
        return bad + comb.compare(lib, cell, m.comb_tran, m.comb_dc, tol)
    return bad + compare(lib, cell, lv, m.tran, m.dc, tol)


def check_cell(lib, cell_name: str, netlist: Path, gds: Path, corner: str, run_dir: Path,
               tol: comb.Tols = comb.Tols()) -> list[str]:
    """Measure and compare one cell at one corner."""
    return problems(lib, cell_name, corner, measure(lib, cell_name, netlist, gds, corner, run_dir), tol)
