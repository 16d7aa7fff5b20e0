"""Functional and delay benches for the latch cells (schematic CDL or extracted netlist).

Every bench drives D and CLK through ideal sources with 30 ps edges at VDD = 1.2 V and loads Q with
C_LOAD. Sample points sit mid-phase, so a pass means the stored level is within 20 % of a rail.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .netlist import Subckt, read_subckt
from .ngspice import model_lines, run

VDD = 1.2
EDGE = 30e-12
C_LOAD = 4e-15        # Q load: about two unit-inverter inputs
LOW, HIGH = 0.2 * VDD, 0.8 * VDD


def _inst(sub: Subckt, name: str, conn: dict[str, str], expose: list[str] = ()) -> str:
    # ports not named in conn (labelled internal nets that an extractor made ports) stay private
    nets = [conn.get(p.upper(), conn.get(p, f"{name}_{p}".lower())) for p in sub.ports] + [conn.get(n, n) for n in expose]
    return f"{name} {' '.join(nets)} {sub.name}_b\n"


def _pwl(points: list[tuple[float, float]]) -> str:
    """PWL from (time, level) steps with EDGE-long ramps."""
    out = [(0.0, points[0][1])]
    for t, v in points[1:]:
        out += [(t, out[-1][1]), (t + EDGE, v)]
    return "PWL(" + " ".join(f"{t*1e9:.4f}n {v*VDD:.3f}" for t, v in out) + ")"


@dataclass
class Sample:
    t: float
    node: str
    want: int          # expected logic value
    what: str


def latch_sequence(period: float = 2e-9):
    """(CLK steps, D steps, samples) of the latch functional sequence, both values transparent and held."""
    P = period
    clk = [(0, 1), (1 * P, 0), (2 * P, 1), (3 * P, 0), (4 * P, 1), (5 * P, 0)]
    d = [(0, 1), (1.5 * P, 0), (2.5 * P, 0), (3.5 * P, 1), (4.3 * P, 0), (4.6 * P, 1), (5.5 * P, 0)]
    s = [Sample(0.8 * P, "Q", 1, "transparent, D=1"),
         Sample(1.4 * P, "Q", 1, "hold 1 (D=1)"),
         Sample(1.9 * P, "Q", 1, "hold 1 while D=0"),
         Sample(2.8 * P, "Q", 0, "transparent, D=0"),
         Sample(3.9 * P, "Q", 0, "hold 0 while D=1"),
         Sample(4.5 * P, "Q", 0, "transparent follows D=0"),
         Sample(4.9 * P, "Q", 1, "transparent follows D=1"),
         Sample(5.9 * P, "Q", 1, "hold 1 while D=0 again")]
    return clk, d, s, 6 * P


def ff_sequence(period: float = 2e-9):
    """Rising-edge FF: D changes in both clock phases; Q may change only after a rising edge."""
    P = period
    clk = [(0, 0), (0.5 * P, 1), (1.0 * P, 0), (1.5 * P, 1), (2.0 * P, 0), (2.5 * P, 1), (3.0 * P, 0),
           (3.5 * P, 1), (4.0 * P, 0)]
    d = [(0, 1), (0.75 * P, 0), (1.25 * P, 0), (1.75 * P, 1), (2.2 * P, 0), (2.75 * P, 1), (3.25 * P, 1)]
    s = [Sample(0.7 * P, "Q", 1, "captured D=1 at edge 1"),
         Sample(0.95 * P, "Q", 1, "D=0 while CLK=1 does not pass"),
         Sample(1.45 * P, "Q", 1, "still 1 before edge 2"),
         Sample(1.7 * P, "Q", 0, "captured D=0 at edge 2"),
         Sample(2.45 * P, "Q", 0, "D=1 then 0 during CLK=1/0 before edge 3: Q stays 0"),
         Sample(2.7 * P, "Q", 0, "captured D=0 at edge 3"),
         Sample(2.95 * P, "Q", 0, "D=1 while CLK=1 does not pass"),
         Sample(3.7 * P, "Q", 1, "captured D=1 at edge 4")]
    return clk, d, s, 4.2 * P


def functional_deck(sub: Subckt, corner: str, ff: bool = False, internal: list[str] = ()) -> tuple[str, list[Sample]]:
    clk, d, samples, tstop = (ff_sequence if ff else latch_sequence)()
    deck = [f"* functional bench {sub.name} {corner}\n", model_lines(corner)]
    deck.append(sub.text(name=sub.name + "_b", expose=list(internal)))
    deck.append(f"Vdd vdd 0 {VDD}\nVss vss 0 0\n")
    deck.append(f"Vclk clk 0 {_pwl(clk)}\nVd d 0 {_pwl(d)}\n")
    deck.append(_inst(sub, "X1", {"D": "d", "CLK": "clk", "Q": "q", "VDD": "vdd", "VSS": "vss"},
                      [n for n in internal]))
    deck.append(f"Cl q 0 {C_LOAD}\n.tran 2p {tstop*1e9:.3f}n\n")
    for i, s in enumerate(samples):
        deck.append(f".meas tran s{i} find v({s.node.lower()}) at={s.t*1e9:.4f}n\n")
    deck.append(".end\n")
    return "".join(deck), samples


def check_functional(path: Path | str, corner: str, ff: bool = False, name: str | None = None) -> list[str]:
    """Run the functional bench; return the list of failed samples (empty = pass)."""
    sub = read_subckt(path, name)
    deck, samples = functional_deck(sub, corner, ff)
    res = run(deck)
    bad = []
    for i, s in enumerate(samples):
        v = res[f"s{i}"]
        ok = v > HIGH if s.want else v < LOW
        if not ok:
            bad.append(f"{sub.name} {corner} t={s.t*1e9:.2f}ns {s.what}: {s.node}={v:.3f} V, want {s.want}")
    return bad


def delay_deck(sub: Subckt, corner: str, load: float = C_LOAD, tail: str = "") -> str:
    """D-to-Q delay in transparent mode: D driven by a unit inverter (0.74/1.12) from an ideal step."""
    deck = [f"* delay bench {sub.name} {corner}\n", model_lines(corner), sub.text(name=sub.name + "_b")]
    deck.append(f"Vdd vdd 0 {VDD}\nVss vss 0 0\nVclk clk 0 {VDD}\n")
    deck.append(f"Vin in 0 PULSE({VDD} 0 0.5n {EDGE} {EDGE} 1n 2n)\n")
    deck.append("XMPD d in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1\n"
                "XMND d in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1\n")
    deck.append(_inst(sub, "X1", {"D": "d", "CLK": "clk", "GATE": "clk", "Q": "q", "VDD": "vdd", "VSS": "vss"}))
    deck.append(f"Cl q 0 {load}\n.tran 1p 2.6n\n")
    h = VDD / 2
    deck.append(f".meas tran tr trig v(d) val={h} rise=1 targ v(q) val={h} rise=1\n"
                f".meas tran tf trig v(d) val={h} fall=1 targ v(q) val={h} fall=1\n{tail}.end\n")
    return "".join(deck)


def d_to_q(path: Path | str, corner: str, name: str | None = None, load: float = C_LOAD) -> tuple[float, float]:
    """(rise, fall) D-to-Q delay in seconds with CLK held at 1 (GATE for the kit latch)."""
    res = run(delay_deck(read_subckt(path, name), corner, load))
    return res["tr"], res["tf"]


def celement_deck(sub: Subckt, corner: str) -> tuple[str, list[Sample]]:
    """C-element truth sequence: equal inputs set Y = !A, unequal inputs hold; for the clock-gated
    ones (a CLK port) the same with CLK=0, then with CLK=1 the inputs change and Y must not follow."""
    ins = [p for p in sub.ports if p.upper() in ("A", "B", "C")]
    gated = any(p.upper() == "CLK" for p in sub.ports)
    P = 1e-9
    # steps: all 1 -> Y=0 ; A=0 -> hold 0 ; all 0 -> Y=1 ; A=1 -> hold 1 ; (gated) CLK=1, all 1 -> hold 1
    seq = [(1, "all 1: Y=0", 0, None), (1, "first input 0: holds 0", 0, 0),
           (0, "all 0: Y=1", 1, None), (0, "first input 1: holds 1", 1, 1)]
    src = {p: [(0.0, 1)] for p in ins}
    samples = []
    for k, (lvl, what, want, first) in enumerate(seq):
        t = k * P
        for j, p in enumerate(ins):
            v = lvl if (first is None or j > 0) else first
            src[p].append((t + 1e-12, v))
        samples.append(Sample(t + 0.8 * P, "Y", want, what))
    tstop = len(seq) * P
    clk = [(0.0, 0)]
    if gated:
        t = len(seq) * P
        clk.append((t, 1))
        for p in ins:
            src[p].append((t + 0.2 * P, 1))
        samples.append(Sample(t + 0.9 * P, "Y", 1, "CLK=1, all inputs 1: Y not driven, keeps 1"))
        tstop += P
    deck = [f"* C-element bench {sub.name} {corner}\n", model_lines(corner), sub.text(name=sub.name + "_b")]
    deck.append(f"Vdd vdd 0 {VDD}\nVss vss 0 0\n")
    for p in ins:
        deck.append(f"V{p} {p.lower()}_in 0 {_pwl(src[p])}\n")
    if gated:
        deck.append(f"Vclk clk 0 {_pwl(clk)}\n")
    conn = {p.upper(): f"{p.lower()}_in" for p in ins}
    conn.update({"CLK": "clk", "Y": "y", "VDD": "vdd", "VSS": "vss"})
    deck.append(_inst(sub, "X1", conn))
    deck.append(f"Cl y 0 {C_LOAD}\n.tran 2p {tstop*1e9:.3f}n\n")
    for i, s in enumerate(samples):
        deck.append(f".meas tran s{i} find v(y) at={s.t*1e9:.4f}n\n")
    deck.append(".end\n")
    return "".join(deck), samples


def check_celement(path: Path | str, corner: str, name: str | None = None) -> list[str]:
    sub = read_subckt(path, name)
    deck, samples = celement_deck(sub, corner)
    res = run(deck)
    bad = []
    for i, s in enumerate(samples):
        v = res[f"s{i}"]
        if not (v > HIGH if s.want else v < LOW):
            bad.append(f"{sub.name} {corner} t={s.t*1e9:.2f}ns {s.what}: Y={v:.3f} V, want {s.want}")
    return bad


def supply_leak_deck(sub: Subckt, corner: str) -> str:
    """Mean VDD current in steady hold (both values) and steady transparent (both values)."""
    P = 2e-9
    clk = [(0, 1), (2 * P, 0)]
    d = [(0, 1), (1 * P, 0), (2.5 * P, 0)]        # transparent 1, transparent 0, hold 0
    d2 = [(0, 1)]
    deck = [f"* leakage bench {sub.name} {corner}\n", model_lines(corner), sub.text(name=sub.name + "_b")]
    deck.append(f"Vdd vdd 0 {VDD}\nVss vss 0 0\nVclk clk 0 {_pwl(clk)}\nVd d 0 {_pwl(d)}\n")
    deck.append(f"Vdd2 vdd2 0 {VDD}\nVd2 d2 0 {_pwl(d2)}\n")
    deck.append(_inst(sub, "X1", {"D": "d", "CLK": "clk", "Q": "q", "VDD": "vdd", "VSS": "vss"}))
    deck.append(_inst(sub, "X2", {"D": "d2", "CLK": "clk", "Q": "q2", "VDD": "vdd2", "VSS": "vss"}))
    deck.append(f".tran 5p {3*P*1e9:.3f}n\n")
    w = [("t1", 0.6 * P, 0.95 * P, "vdd"), ("t0", 1.6 * P, 1.95 * P, "vdd"),
         ("h0", 2.6 * P, 2.95 * P, "vdd"), ("h1", 2.6 * P, 2.95 * P, "vdd2")]
    for n, a, b, src in w:
        deck.append(f".meas tran {n} avg i({src}) from={a*1e9:.3f}n to={b*1e9:.3f}n\n")
    deck.append(".end\n")
    return "".join(deck)


def supply_leak(path: Path | str, corner: str, name: str | None = None) -> dict[str, float]:
    """{'t1','t0','h1','h0'}: mean supply current magnitude (A), transparent/hold, stored 1/0."""
    res = run(supply_leak_deck(read_subckt(path, name), corner))
    return {k: abs(res[k]) for k in ("t1", "t0", "h1", "h0")}
