"""ngspice benches on an extracted cell netlist: combinational arc tables (many points per process) and DC states.

Conventions (all benches):
- The cell is instantiated by its .SUBCKT header (port order differs between extractors); VSS is node 0,
  VDD node `vdd` from source Vdd; each input pin P is node `in_p` from source V_P; each output node `out_o`.
- Input waveform: a linear ramp rail to rail whose 20-80 % time is the table slew (full ramp = slew / 0.6).
- Delay: input 50 % crossing to output 50 % crossing. Transition: output 20 %..80 % time (kit thresholds,
  slew_derate 1). Thresholds come from kitlib.kit_axes().
- Each input edge starts from the DC operating point of its start state (a transient of its own per edge and
  point): the settled, worst case. An edge shortly after the opposite one finds stack nodes not yet settled
  and is faster (lode_nor3_1 C->Y cell_rise, 0.0186 ns / 1 fF, typ: 67.5 ps vs 78.4 ps from DC).
- Internal energy (Liberty internal_power, pJ): -VDD * integral of i(Vdd) from the start of the input edge
  until the input ramp has ended and the output is within ENERGY_BAND of its rail, plus ENERGY_AFTER, minus the
  static energy in that time (the DC start's supply current), minus C_load * VDD * dV_out for an
  output rise (the charge that went into the external load, dV_out its measured voltage step in the window;
  OpenSTA adds the switching power 1/2 C V^2 per transition itself). The fall-edge value can be slightly
  negative (charge fed back to VDD through the Miller capacitance).
- Input capacitance (pF): charge delivered by the input source during its edge / VDD, at the point
  PIN_CAP_POINT of the table (Miller effect included as in the real use); the pin's value is the worst of
  its arcs (every sensitizing state).
- A window lasts the full ramp + ENERGY_AFTER + SETTLE(load); the output must end within SETTLE_TOL of its rail
  and the energy window must fit, else the point is rerun with a 4x longer settling allowance.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .kitlib import kit_axes
from .spice import CORNERS, corner_header, run

STEPS_PER_WINDOW = 400       # tran step = window / STEPS_PER_WINDOW (docs/characterization.md: accuracy vs steps)
T0 = 50e-12                  # s, start of the first edge
SETTLE_BASE = 0.3e-9         # s, settling time after the ramp ...
SETTLE_PER_PF = 12e-9        # s/pF, ... plus this per pF of load (divided by the cell's drive)
SETTLE_TOL = 0.05            # fraction of VDD the output must be within at the end of a window
ENERGY_BAND = 0.01           # internal energy is counted until the output is within this fraction of VDD of its
ENERGY_AFTER = 0.3e-9        # rail (and the input ramp has ended), plus this time (s): some cells' supply current
                             # decays slowly (~1/t) after an edge, so a window of fixed length would set the value
MAX_STEP_BASE = 1.5e-12      # s: largest step at a load of 0 ... (max_step)
MAX_STEP_PER_PF = 40e-12     # s/pF: ... growing with the load (its edges are slower)
PIN_CAP_POINT = (1, 1)       # (slew index, load index) where pin capacitance is measured
MERGED_SUFFIX = "_merged.spice"   # netlists made by seq.merged_netlist: simulated with ngspice's KLU solver


def node_in(p: str) -> str:
    return f"in_{p.lower()}"


def node_out(p: str) -> str:
    return f"out_{p.lower()}"


def instance(netlist: Path, cell: str, ports: list[str], extra: dict[str, str] | None = None) -> str:
    """`.include` + X line connecting ports by name (VDD->vdd, VSS->0, inputs/outputs by the node rule); a merged
    netlist (MERGED_SUFFIX) also selects KLU (many parallel capacitors summed: sparse, and faster with KLU)."""
    conn = []
    for p in ports:
        u = p.upper()
        if extra and p in extra:
            conn.append(extra[p])
        elif u == "VDD":
            conn.append("vdd")
        elif u == "VSS":
            conn.append("0")
        else:
            conn.append(f"n_{p.lower()}")
    klu = ".option klu\n" if str(netlist).endswith(MERGED_SUFFIX) else ""
    return f"{klu}.include {netlist}\nXDUT {' '.join(conn)} {cell}\n"


@dataclass
class ArcSpec:
    """One combinational arc: `related` switches with `side` inputs held, `pin` responds with `positive` sense."""
    related: str
    pin: str
    positive: bool
    side: dict[str, int] = field(default_factory=dict)
    when: str = ""          # Liberty condition for a non-unate arc (else empty)


def slew_load(p) -> tuple[float, float]:
    """A point is (slew index, load index) into the kit axes (ints) or explicit (slew ns, load pF) (floats)."""
    i, j = p
    if isinstance(i, int) and isinstance(j, int):
        ax = kit_axes()
        return ax.slews[i], ax.loads[j]
    return float(i), float(j)


def _windows(slew_ns: float, load_pf: float, drive: float, factor: float):
    """(full ramp, end of the edge's window) in s; the window starts at T0."""
    ramp = slew_ns * 1e-9 / ((kit_axes().slew_hi - kit_axes().slew_lo) / 100)
    w = ramp + ENERGY_AFTER + factor * (SETTLE_BASE + SETTLE_PER_PF * load_pf / drive)
    return ramp, T0 + w


def max_step(window: float, load_pf: float, drive: float, steps: int = STEPS_PER_WINDOW) -> float:
    """Largest transient step: window / steps, but at most MAX_STEP_BASE + MAX_STEP_PER_PF x load / drive, so an
    output edge of a small load is sampled finely under a slow input ramp (lode_mux2_1 S->X rise_transition at
    2.5074 ns / 1 fF, typ: 34.9 ps with window / 400 (12 ps steps), 32.8 ps with window / 3000)."""
    return min(window / steps, MAX_STEP_BASE + MAX_STEP_PER_PF * load_pf / drive)


def arc_deck(netlist: Path, cell: str, ports: list[str], inputs: list[str], outputs: list[str], arc: ArcSpec,
             corner: str, points: list[tuple], drive: float = 1.0, factor: float = 1.0,
             steps: int = STEPS_PER_WINDOW) -> str:
    """Per point two transients, each from the DC operating point of its start state: the related input
    rises (`r`) and falls (`f`) at T0. A start from DC is the settled, worst case: an edge that follows the
    opposite one closely starts with internal stack nodes not yet discharged (lode_nor3_1 C->Y cell_rise at
    0.0186 ns / 1 fF, typ: 67.5 ps 0.3 ns after the other edge, 78.4 ps from DC)."""
    ax = kit_axes()
    v = CORNERS[corner].vdd
    vm, vlo, vhi = v * ax.delay_pct / 100, v * ax.slew_lo / 100, v * ax.slew_hi / 100
    o, r = node_out(arc.pin), node_in(arc.related)
    conn = {p: (r if p == arc.related else node_in(p)) for p in inputs}
    conn.update({p: node_out(p) for p in outputs})
    L = [f"* {cell} arc {arc.related}->{arc.pin} ({'positive' if arc.positive else 'negative'}) {corner}\n",
         corner_header(corner), instance(netlist, cell, ports, conn), f"Vdd vdd 0 {v}\n",
         f"V_{arc.related} {r} 0 PULSE(0 {v} {T0} 1e-11 1e-11 1e-9 1)\n"]
    for p, val in sorted(arc.side.items()):
        L.append(f"V_{p} {node_in(p)} 0 {v if val else 0}\n")
    L.append(f"Cl {o} 0 1e-15\n")
    for p in outputs:
        if p != arc.pin:
            L.append(f"Cx_{p} {node_out(p)} 0 1e-18\n")
    L.append(".control\nset noaskquit\n")
    for n, pt in enumerate(points):
        s, c = slew_load(pt)
        ramp, t1 = _windows(s, c, drive, factor)
        for edge, v0, v1 in (("rise", 0, v), ("fall", v, 0)):
            oe = edge if arc.positive else ("fall" if edge == "rise" else "rise")   # the output's edge
            k = f"p{n}{edge[0]}"
            first, last = (vlo, vhi) if oe == "rise" else (vhi, vlo)
            band = v * (1 - ENERGY_BAND) if oe == "rise" else v * ENERGY_BAND
            t_ramp = T0 + ramp
            L.append(f"alter @v_{arc.related}[pulse] = [ {v0} {v1} {T0:.6g} {ramp:.6g} {ramp:.6g} 1 2 ]\n"
                     f"alter cl = {c * 1e-12:.6g}\n"
                     f"tran {(t1 - T0) / steps:.4g} {t1 * 1.002:.6g} 0 {max_step(t1 - T0, c, drive, steps):.4g}\n"
                     f"meas tran {k}_d trig v({r}) val={vm:.6g} {edge}=1 targ v({o}) val={vm:.6g} {oe}=1\n"
                     f"meas tran {k}_t trig v({o}) val={first:.6g} {oe}=1 targ v({o}) val={last:.6g} {oe}=1\n"
                     # energy window end: ENERGY_AFTER past the later of the ramp's end and the output's last
                     # entry into its ENERGY_BAND (the window's end if it never gets there), at most the window
                     f"let {k}_ts = {t1:.6g}\n"
                     f"meas tran {k}_ts when v({o})={band:.6g} {oe}=last\n"
                     f"let {k}_te = ({k}_ts + {t_ramp:.6g} + abs({k}_ts - {t_ramp:.6g})) / 2 + {ENERGY_AFTER:.6g}\n"
                     f"echo RESULT {k}_tend $&{k}_te\n"
                     f"let {k}_te = ({k}_te + {t1:.6g} - abs({k}_te - {t1:.6g})) / 2\n"
                     f"echo RESULT {k}_te $&{k}_te\n"
                     f"meas tran {k}_q integ i(vdd) from={T0:.6g} to=$&{k}_te\n"
                     f"meas tran {k}_ve find v({o}) at=$&{k}_te\n"
                     f"meas tran {k}_qin integ i(v_{arc.related}) from={T0:.6g} to={t1:.6g}\n"
                     f"meas tran {k}_v1 find v({o}) at={t1:.6g}\n"
                     f"meas tran {k}_v0 find v({o}) at={T0:.6g}\n"
                     f"meas tran {k}_i0 find i(vdd) at={T0:.6g}\n"
                     "destroy all\n")
    L.append(".endc\n.end\n")
    return "".join(L)


def arc_results(res: dict, arc: ArcSpec, corner: str, points, drive: float, factor: float):
    """Per point: dict(delay_rise, delay_fall, tran_rise, tran_fall, energy_rise, energy_fall, cin_rise, cin_fall)
    in ns / pJ / pF (rise/fall of the OUTPUT for delay, transition and energy; of the INPUT for cin), or None
    for a point whose output did not settle (to be rerun)."""
    v = CORNERS[corner].vdd
    got = {}
    for n, pt in enumerate(points):
        s_ns, c_pf = slew_load(pt)
        ramp, t1 = _windows(s_ns, c_pf, drive, factor)
        d = {}
        for edge in ("rise", "fall"):
            oe = edge if arc.positive else ("fall" if edge == "rise" else "rise")
            k = f"p{n}{edge[0]}"
            if any(f"{k}_{q}" not in res for q in ("d", "t", "q", "te", "tend", "ve", "qin", "v1", "v0", "i0")):
                d = None
                break
            # not settled: the output is not within SETTLE_TOL of its rail at the window's end, or the energy
            # window (ENERGY_BAND + ENERGY_AFTER) does not fit in it
            if abs(res[f"{k}_v1"] - (v if oe == "rise" else 0.0)) > SETTLE_TOL * v or res[f"{k}_tend"] > t1:
                d = None
                break
            # internal energy of the output edge: supply energy in the window less the static (DC start)
            # current's, less the load's charge for a rising output (OpenSTA adds 1/2 C V^2 itself)
            e = -v * (res[f"{k}_q"] - res[f"{k}_i0"] * (res[f"{k}_te"] - T0))
            if oe == "rise":
                e -= c_pf * 1e-12 * v * (res[f"{k}_ve"] - res[f"{k}_v0"])
            qin = res[f"{k}_qin"]
            d.update({f"delay_{oe}": res[f"{k}_d"] * 1e9, f"tran_{oe}": res[f"{k}_t"] * 1e9,
                      f"energy_{oe}": e * 1e12, f"cin_{edge}": (-qin if edge == "rise" else qin) / v * 1e12})
        got[pt] = d
    return got


def simulate_arc(netlist: Path, cell: str, ports, inputs, outputs, arc: ArcSpec, corner: str, run_dir: Path,
                 drive: float = 1.0, points=None, max_tries: int = 3, steps: int = STEPS_PER_WINDOW):
    """All table points of one arc at one corner in one ngspice process (reruns unsettled points with
    longer windows). points: see slew_load (default: the full kit table). Returns {point: point dict}."""
    ax = kit_axes()
    todo = points or [(i, j) for i in range(len(ax.slews)) for j in range(len(ax.loads))]
    out = {}
    factor = 1.0
    for attempt in range(max_tries):
        deck = arc_deck(netlist, cell, ports, inputs, outputs, arc, corner, todo, drive, factor, steps)
        res = run(deck, run_dir, f"arc_{arc.related}_{arc.pin}_{attempt}")
        got = arc_results(res, arc, corner, todo, drive, factor)
        out.update({p: g for p, g in got.items() if g is not None})
        todo = [p for p, g in got.items() if g is None]
        if not todo:
            return out
        factor *= 4
    raise RuntimeError(f"{cell} {arc.related}->{arc.pin} {corner}: points {todo} did not settle; see {run_dir}")


def dc_deck(netlist: Path, cell: str, ports, inputs, outputs, corner: str, states: list[dict[str, int]]) -> str:
    """Operating point for every input state: supply current (leakage) and output voltages."""
    v = CORNERS[corner].vdd
    conn = {p: node_in(p) for p in inputs}
    conn.update({p: node_out(p) for p in outputs})
    L = [f"* {cell} DC states {corner}\n", corner_header(corner), instance(netlist, cell, ports, conn),
         f"Vdd vdd 0 {v}\n"]
    for p in inputs:
        L.append(f"V_{p} {node_in(p)} 0 0\n")
    L.append(".control\nset noaskquit\n")
    for n, st in enumerate(states):
        for p in inputs:
            L.append(f"alter v_{p} dc = {v if st[p] else 0}\n")
        L.append("op\n")
        L.append(f"let s{n}_i = -vdd#branch\necho RESULT s{n}_i $&s{n}_i\n")
        for p in outputs:
            L.append(f"let s{n}_{p.lower()} = v({node_out(p)})\necho RESULT s{n}_{p.lower()} $&s{n}_{p.lower()}\n")
        L.append("destroy all\n")
    L.append(".endc\n.end\n")
    return "".join(L)


def simulate_dc(netlist: Path, cell: str, ports, inputs, outputs, corner: str, states, run_dir: Path):
    """[(state, leakage power pW, {output: volts})] for each input state."""
    v = CORNERS[corner].vdd
    res = run(dc_deck(netlist, cell, ports, inputs, outputs, corner, states), run_dir, "dc")
    out = []
    for n, st in enumerate(states):
        if f"s{n}_i" not in res:
            raise RuntimeError(f"{cell} {corner}: DC state {st} gave no result; see {run_dir}/dc.log")
        out.append((st, res[f"s{n}_i"] * v * 1e12, {p: res[f"s{n}_{p.lower()}"] for p in outputs}))
    return out
