"""Sequential characterization: latches (enable high) and rising-edge flip-flops on extracted netlists.

Metadata (lodechain/cells/meta.py): kind "latch" with seq=dict(enable, data, out), kind "ff" with
seq=dict(clock, data, out).

What is measured (thresholds and table axes as the combinational benches, lodechain/char/bench.py):
- latch D->Q (combinational, positive_unate, CLK held 1): bench.simulate_arc, the full 7x7 tables.
- enable/clock -> Q (rising_edge): 7x7 tables over the CLK slew and the load, from clkq_deck: Q is first set
  to the opposite value (flip-flop: by its DC start, ff_nodeset), then the CLK edge of the table slew
  makes Q take D.
- setup / hold (latch: setup_falling / hold_falling to the closing CLK fall; ff: setup_rising /
  hold_rising), a table over CONSTRAINT_POINTS of the kit's CONSTRAINT_4x4 index (D slew x CLK slew),
  found by bisection inside one ngspice process per search (.control loop, SEARCH_ITERS steps).
  Pass criterion ("10 % push-out"): Q ends at the value that must be captured (within LEVEL_TOL of its
  rail) and the delay to Q (ff: CLK->Q; latch setup: D->Q) is at most (1 + PUSH_OUT) x the delay with
  the D edge far from the clock. A latch's hold has no Q edge to push out: its criterion is that Q, which
  must keep its value, never moves more than LEVEL_TOL x VDD from its rail.
- minimum pulse width (scalar; latch: high; ff: high and low): bisection on the CLK pulse (50 %-50 %)
  for which Q still takes the new D, worst of D=0 and D=1.
- leakage per reachable state (CLK, D, stored Q) and the logic check: a transient that walks through
  the states (state_steps) and reads v(Q) and the supply current at the end of each step.
Non-swept edges use the slew FAST_IDX of the kit axis; Q carries the load SEQ_LOAD_IDX outside the tables.
"""
from __future__ import annotations

from pathlib import Path

from ..jobs import write_atomic
from .bench import MERGED_SUFFIX, SETTLE_BASE, SETTLE_PER_PF, STEPS_PER_WINDOW, instance, node_in, node_out, slew_load
from .kitlib import kit_axes
from .spice import CORNERS, corner_header, run

KINDS = ("latch", "ff")
PUSH_OUT = 0.10
LEVEL_TOL = 0.10
SEARCH_ITERS = 8
SEQ_STEPS = 250                # tran steps per window for the latch tables (combinational: 400; buf_2 at 300 vs
                               # 2000: <= 0.7 % on delays and transitions)
SEARCH_STEPS = 200             # tran steps per search trial (the criterion compares with a nominal run of the same step)
SEARCH_MARGIN = 0.4e-9         # s: search range [-(D ramp + CLK ramp + m), D ramp + CLK ramp + 2m]
CONSTRAINT_POINTS = (0, 2)     # indices into the kit CONSTRAINT_4x4 axis used for both table dimensions
SEQ_TABLE_IDX = tuple(range(7))  # kit slew / load indices of the sequential timing tables: all 7 (subsets
                               # 3x3 (0, 3, 6) and 4x4 (0, 2, 4, 6) missed the 10 % off-grid check by 11-17 %
                               # on the NUT latches' CLK->Q fall, whose Q is driven through a transmission gate)
FAST_IDX = 1                   # kit slew index for the edges that are not swept
SEQ_LOAD_IDX = 1               # kit load index on Q for constraint / pulse / state benches
STATE_STEP = 2e-9              # s per step of the state walk
LEAK_HOLD = 1e-3               # s the inputs are held before the leakage is read (100 us: within 9 pW of 1 ms)
GAP = 0.3e-9                   # s after a set-up edge (no Q change) before the next edge
MPW_MAX = 3e-9                 # s, upper end of the pulse-width search


def ramp_of(slew_ns: float) -> float:
    ax = kit_axes()
    return slew_ns * 1e-9 / ((ax.slew_hi - ax.slew_lo) / 100)


def pins_of(meta_seq: dict, kind: str) -> tuple[str, str, str]:
    return (meta_seq["data"], meta_seq["enable"] if kind == "latch" else meta_seq["clock"], meta_seq["out"])




def sim_netlist(netlist: Path) -> Path:
    """The netlist every bench simulates: the merged copy (merged_netlist, KLU). characterize and the sequential
    tests call this, so both simulate the same netlist. Measured against the extracted netlist with the default
    solver: lode_lctnut CLK->Q, 49 points, typ 66 s instead of 125 s; lode_xor2_1 A->X table 17.9 s instead of
    24.9 s (mux2 13.1 / 15.4 s, inv_1 3.8 / 3.5 s); every value within 2e-5 relative."""
    return merged_netlist(netlist)


def merged_netlist(netlist: Path) -> Path:
    """A copy of an extracted netlist with the capacitors between the same two nets summed into one, inside the
    subcircuit (an exact rewrite; kpex + ground_small_couplings leave 13879 capacitors on the flip-flop, 1673
    merged). Used for the flip-flop with KLU: CLK->Q at 3 table points 19 s instead of 51 s, the same results to
    every printed digit (measured); every cell is simulated this way (sim_netlist).
    tests/test_char_arcs.py checks that every capacitance between two nets is kept (capacitance_sums)."""
    netlist = Path(netlist)
    if netlist.name.endswith(MERGED_SUFFIX):
        return netlist
    out = netlist.with_name(netlist.name.replace(".spice", "") + MERGED_SUFFIX)
    lines = netlist.read_text().splitlines()
    body, total, order = [], {}, []
    for ln in lines:
        t = ln.split()
        if ln.upper().startswith(".ENDS"):
            body += [f"Cm{i} {a} {b} {total[(a, b)]:.6e}" for i, (a, b) in enumerate(order)]
            order, total = [], {}
            body.append(ln)
        elif len(t) == 4 and t[0][:1].upper() == "C" and t[3].endswith("f") and t[1] != t[2]:
            k = tuple(sorted((t[1], t[2])))
            if k not in total:
                order.append(k)
                total[k] = 0.0
            total[k] += float(t[3][:-1]) * 1e-15
        else:
            body.append(ln)
    text = "\n".join(body) + "\n"
    if not (out.exists() and out.read_text() == text):
        write_atomic(out, text)
    return out


def capacitance_sums(netlist: Path) -> tuple[dict, list[str]]:
    """({(net, net): total F} of the two-terminal capacitors, [every other line]) of a netlist (merged_netlist's
    check: a merged copy must have the same sums and the same other lines)."""
    total, other = {}, []
    for ln in Path(netlist).read_text().splitlines():
        t = ln.split()
        if len(t) == 4 and t[0][:1].upper() == "C" and t[1] != t[2] and t[3][-1:] in "fe0123456789":
            k = tuple(sorted((t[1], t[2])))
            total[k] = total.get(k, 0.0) + (float(t[3][:-1]) * 1e-15 if t[3].endswith("f") else float(t[3]))
        else:
            other.append(ln)
    return total, other


def state_nodeset(state_nodes: dict, master: int, slave: int, v: float) -> dict[str, float]:
    """{port: volts} of the storage nodes of a flip-flop that holds `master` in its master latch and `slave` in
    its slave latch (meta seq["state_nodes"]: port -> polarity, 1 = same level as the stored value; ports
    starting with M belong to the master, the others to the slave)."""
    out = {}
    for p, pol in state_nodes.items():
        val = master if p.startswith("M") else slave
        out[p] = v * (val if pol else 1 - val)
    return out


class _Deck:
    def __init__(self, netlist: Path, cell: str, ports, pins, corner: str, load_pf: float,
                 nodeset: dict[str, float] | None = None):
        """nodeset: {port: volts} written as .nodeset (the flip-flop's initial stored state; the DC operating
        point is still solved, the nodeset only picks which of its stable solutions)."""
        d, c, q = pins
        self.v = CORNERS[corner].vdd
        self.d, self.c, self.q = node_in(d), node_in(c), node_out(q)
        self.lines = [f"* {cell} sequential bench {corner}\n", corner_header(corner),
                      instance(netlist, cell, ports, {d: self.d, c: self.c, q: self.q}),
                      f"Vdd vdd 0 {self.v}\n", f"V_D {self.d} 0 0\n", f"V_C {self.c} 0 0\n",
                      f"Cl {self.q} 0 {load_pf * 1e-12:.6g}\n"]
        if nodeset:
            names = {d: self.d, c: self.c, q: self.q}
            self.lines.append(".nodeset " + " ".join(f"v({names.get(p, 'n_' + p.lower())})={x:.6g}"
                                                      for p, x in sorted(nodeset.items())) + "\n")
        self.lines.append(".control\nset noaskquit\n")

    def text(self) -> str:
        return "".join(self.lines) + ".endc\n.end\n"


def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def _wave(v: float, start: int, edges: list[tuple[float, float, int]]) -> list[tuple[float, float]]:
    """PWL points: initial level `start`, then edges (t_start, ramp, new level)."""
    pts = [(0.0, start * v)]
    lvl = start
    for t, r, new in edges:
        pts += [(t, lvl * v), (t + r, new * v)]
        lvl = new
    return pts


# ---------------------------------------------------------------- CLK -> Q tables
def _clkq_times(kind: str, slew_ns: float, load_pf: float, drive: float, factor: float = 1.0):
    """(t_rise_edge, t_fall_edge, window, tend, clk edges, d edges, clk start level). Only the two measured
    windows are long (CLK ramp + settling of the load); the set-up edges in between are short (GAP)."""
    ax = kit_axes()
    rf, rc = ramp_of(ax.slews[FAST_IDX]), ramp_of(slew_ns)
    p = rc + factor * (SETTLE_BASE + SETTLE_PER_PF * load_pf / drive)       # measured window
    g = rf + GAP
    if kind == "latch":   # CLK=1, D=0 (Q=0); CLK v; D ^; CLK ^ (table slew) -> Q ^; CLK v; D v; CLK ^ -> Q v
        t_r = 3 * g
        t_f = t_r + p + 2 * g
        clk = [(g, rf, 0), (t_r, rc, 1), (t_r + p, rf, 0), (t_f, rc, 1)]
        dat = [(2 * g, rf, 1), (t_r + p + g, rf, 0)]
        c0 = 1
    else:                 # CLK=0, D=0, Q=0 held (DC start, ff_nodeset); D ^; CLK ^ -> Q ^; CLK v; D v; CLK ^ -> Q v
        t_r = 2 * g
        t_f = t_r + p + 2 * g
        clk = [(t_r, rc, 1), (t_r + p, rf, 0), (t_f, rc, 1)]
        dat = [(g, rf, 1), (t_r + p + g, rf, 0)]
        c0 = 0
    return t_r, t_f, p, t_f + p, clk, dat, c0


def ff_nodeset(cell: str, kind: str, master: int, slave: int, v: float) -> dict[str, float] | None:
    """The flip-flop benches start from a DC operating point with a chosen stored state (master and slave
    values; CLK=0 or, for the low pulse width, CLK=1) instead of an initial capture pulse: the nodeset of every
    storage node of meta(cell).seq["state_nodes"] picks which stable solution the DC point takes (it is still a
    solved operating point). CLK->Q checks Q's start level at every point. Against the capture-pulse bench
    (measured, typ): CLK->Q delays and transitions within 0.06 %, the 16 setup / hold values identical but one
    (one bisection step), 28 % fewer time points. Latches: None (their benches are unchanged)."""
    if kind != "ff":
        return None
    from ..cells.meta import meta
    return state_nodeset(meta(cell).seq["state_nodes"], master, slave, v)


def clkq_deck(netlist, cell, ports, pins, kind, corner, points, drive=1.0, steps=STEPS_PER_WINDOW, factor=1.0):
    ax = kit_axes()
    dk = _Deck(netlist, cell, ports, pins, corner, ax.loads[0], ff_nodeset(cell, kind, 0, 0, CORNERS[corner].vdd))
    v = dk.v
    vm, vlo, vhi = v * ax.delay_pct / 100, v * ax.slew_lo / 100, v * ax.slew_hi / 100
    for n, pt in enumerate(points):
        s, c = slew_load(pt)
        t_r, t_f, p, tend, clk, dat, c0 = _clkq_times(kind, s, c, drive, factor)
        rc = ramp_of(s)
        k = f"p{n}"
        dk.lines.append(f"alter @v_c[pwl] = [ {_pwl(_wave(v, c0, clk))} {tend * 1.01:.6g} {v:.6g} ]\n"
                        f"alter @v_d[pwl] = [ {_pwl(_wave(v, 0, dat))} {tend * 1.01:.6g} 0 ]\n"
                        f"alter cl = {c * 1e-12:.6g}\n"
                        f"tran {p / steps:.4g} {tend * 1.005:.6g}\n")
        for oe, t0 in (("rise", t_r), ("fall", t_f)):
            t1 = t0 + p
            first, last = (vlo, vhi) if oe == "rise" else (vhi, vlo)
            dk.lines.append(
                f"meas tran {k}_d_{oe} trig v({dk.c}) val={vm:.6g} rise=1 from={t0:.6g} "
                f"targ v({dk.q}) val={vm:.6g} {oe}=1 from={t0:.6g}\n"
                f"meas tran {k}_t_{oe} trig v({dk.q}) val={first:.6g} {oe}=1 from={t0:.6g} "
                f"targ v({dk.q}) val={last:.6g} {oe}=1 from={t0:.6g}\n"
                f"meas tran {k}_q_{oe} integ i(vdd) from={t0:.6g} to={t1:.6g}\n"
                f"meas tran {k}_qin_{oe} integ i(v_c) from={t0:.6g} to={t0 + rc + (p - rc) / 2:.6g}\n"
                f"meas tran {k}_v_{oe} find v({dk.q}) at={t1:.6g}\n"
                f"meas tran {k}_vb_{oe} find v({dk.q}) at={t0:.6g}\n")
        # static current of the DC start, halfway to the first edge (see _clkq_once)
        dk.lines.append(f"meas tran {k}_i0 find i(vdd) at={min(clk[0][0], dat[0][0]) / 2:.6g}\n")
        dk.lines.append(f"meas tran {k}_qd integ i(v_d) from={dat[0][0]:.6g} to={dat[0][0] + dat[0][1] + GAP:.6g}\n"
                        "destroy all\n")
    return dk.text()


def simulate_clkq(netlist, cell, ports, pins, kind, corner, run_dir, drive=1.0, points=None, steps=SEQ_STEPS,
                  max_tries=3):
    """{(i, j): dict(delay_rise, delay_fall, tran_rise, tran_fall, energy_rise, energy_fall, cclk, cd)}.
    A point whose Q has not settled within LEVEL_TOL of its rail at the end of its window is rerun with the
    settling part of the window 4x longer (as bench.simulate_arc; the flip-flop's Q rise needs it at the fastest
    points, the latches never did)."""
    points = list(points or [(i, j) for i in SEQ_TABLE_IDX for j in SEQ_TABLE_IDX])
    out, factor = {}, 1.0
    for attempt in range(max_tries):
        got = _clkq_once(netlist, cell, ports, pins, kind, corner, run_dir, drive, points, steps, factor,
                         "clkq" if attempt == 0 else f"clkq_{attempt}")
        out.update({p: g for p, g in got.items() if g is not None})
        points = [p for p, g in got.items() if g is None]
        if not points:
            return out
        factor *= 4
    raise RuntimeError(f"{cell} {corner} CLK->Q points {points}: Q did not switch or settle; see {run_dir}")


def _clkq_once(netlist, cell, ports, pins, kind, corner, run_dir, drive, points, steps, factor, name):
    v = CORNERS[corner].vdd
    res = run(clkq_deck(netlist, cell, ports, pins, kind, corner, points, drive, steps, factor), run_dir, name)
    out = {}
    for n, pt in enumerate(points):
        k = f"p{n}"
        need = [f"{k}_{a}_{e}" for a in ("d", "t", "q", "qin", "v", "vb") for e in ("rise", "fall")]
        need += [f"{k}_i0"]
        miss = [x for x in need + [f"{k}_qd"] if x not in res]
        if miss or abs(res[f"{k}_v_rise"] - v) > LEVEL_TOL * v or abs(res[f"{k}_v_fall"]) > LEVEL_TOL * v:
            out[pt] = None
            continue
        if kind == "ff" and (abs(res[f"{k}_vb_rise"]) > LEVEL_TOL * v or abs(res[f"{k}_vb_fall"] - v) > LEVEL_TOL * v):
            raise RuntimeError(f"{cell} {corner} CLK->Q point {pt}: Q was not at its start level before the edge "
                               f"({res[f'{k}_vb_rise']:.3g} V, {res[f'{k}_vb_fall']:.3g} V); see {run_dir}")
        s_ns, c_pf = slew_load(pt)
        c = c_pf * 1e-12
        p = _clkq_times(kind, s_ns, c_pf, drive, factor)[2]
        e = {}
        for oe in ("rise", "fall"):
            # static current x window: the steady current of the DC start (as the combinational bench), not
            # i(vdd) at the edge's start, which at a slow CLK ramp carries the ramp's displacement current through
            # the CLK-to-VDD capacitances (measured: -2.7 / +3.5 uA at 1000 / 250 steps for 2.5 ns, 0.3 pF;
            # x window 8 ns = 30 fJ), while the leakage is ~1 nA.
            i_st = res[f"{k}_i0"]
            e[oe] = -v * (res[f"{k}_q_{oe}"] - i_st * p)
        e["rise"] -= c * v * (res[f"{k}_v_rise"] - res[f"{k}_vb_rise"])
        out[pt] = dict(delay_rise=res[f"{k}_d_rise"] * 1e9, delay_fall=res[f"{k}_d_fall"] * 1e9,
                           tran_rise=res[f"{k}_t_rise"] * 1e9, tran_fall=res[f"{k}_t_fall"] * 1e9,
                           energy_rise=e["rise"] * 1e12, energy_fall=e["fall"] * 1e12,
                           cclk=-res[f"{k}_qin_rise"] / v * 1e12, cd=-res[f"{k}_qd"] / v * 1e12)
    return out


# ---------------------------------------------------------------- setup / hold / pulse-width searches
def _search_deck(dk: _Deck, lo: float, hi: float, build, check, iters: int, tstop: float, steps: int) -> None:
    """Bisection in the .control block. build(x_var) -> alter lines using `$x` (string var); check() -> lines
    that set vector `ok` (1 pass, 0 fail). Passing is monotonic: large x passes. Prints RESULT lines."""
    L = dk.lines
    tran = f"tran {tstop / steps:.4g} {tstop * 1.005:.6g}\n"

    def trial(var):   # the verdict is kept in the string variable okv (vectors die with `destroy all`)
        return build(var) + tran + check() + "set okv = \"$&ok\"\ndestroy all\n"
    L.append(f"set x = {hi:.6g}\n" + trial("x") + "if $okv > 0.5\n  set hi_ok = 1\nelse\n  set hi_ok = 0\nend\n")
    L.append(f"set x = {lo:.6g}\n" + trial("x") + "if $okv > 0.5\n  set lo_ok = 1\nelse\n  set lo_ok = 0\nend\n")
    L.append(f"set lo = {lo:.6g}\nset hi = {hi:.6g}\n")
    L.append(f"repeat {iters}\nlet xv = ($lo + $hi) / 2\nset x = \"$&xv\"\n" + trial("x")
             + "if $okv > 0.5\n  set hi = \"$x\"\nelse\n  set lo = \"$x\"\nend\nend\n")
    L.append("echo RESULT hi_ok $hi_ok\necho RESULT lo_ok $lo_ok\necho RESULT found $hi\n")


def constraint_search(netlist, cell, ports, pins, kind, corner, what, capture, d_slew, c_slew, run_dir,
                      steps=SEARCH_STEPS, iters=SEARCH_ITERS):
    """Setup (what='setup') or hold time (ns) for capturing `capture` (0/1) at D slew d_slew and CLK slew c_slew."""
    ax = kit_axes()
    a, b = 1 - capture, capture       # D moves a -> b (setup) or stays b then moves to a (hold)
    # ff: DC start with CLK=0 (ff_nodeset); setup: D=a, both latches hold a; hold: D=b, master b, slave a
    dk = _Deck(netlist, cell, ports, pins, corner, ax.loads[SEQ_LOAD_IDX],
               ff_nodeset(cell, kind, a if what == "setup" else b, a, CORNERS[corner].vdd))
    v = dk.v
    vm = v * ax.delay_pct / 100
    rd, rc, rf = ramp_of(d_slew), ramp_of(c_slew), ramp_of(ax.slews[FAST_IDX])
    settle = SETTLE_BASE + SETTLE_PER_PF * ax.loads[SEQ_LOAD_IDX]
    span = rd + rc + SEARCH_MARGIN
    lo, hi = -span, span + SEARCH_MARGIN
    edge_q = "rise" if capture else "fall"
    if kind == "ff":
        tc = 0.4e-9 + hi + rd                                  # the (only) rising CLK edge (start)
        tc50 = tc + rc / 2
        clk = _pwl(_wave(v, 0, [(tc, rc, 1)]))
        ref_edge, ref_cross = "rise", f"v({dk.c}) val={vm:.6g} rise=1"
        init_d = a if what == "setup" else b
    else:
        tc = hi + rd + 0.5e-9                                  # closing (falling) CLK edge
        tc50 = tc + rc / 2
        clk = _pwl(_wave(v, 1, [(tc, rc, 0)]))
        ref_edge, ref_cross = "fall", f"v({dk.c}) val={vm:.6g} fall=1"
        init_d = a if what == "setup" else b
    tend = tc + rc + rd + settle + span + 1.5e-9
    if what == "setup":
        # D's 50 % point $x before the clock's 50 % point
        def build(var):
            return (f"let ts = {tc50 - rd / 2:.6g} - ${var}\nset t0 = \"$&ts\"\nlet te = ts + {rd:.6g}\n"
                    f"set t1 = \"$&te\"\n"
                    f"alter @v_d[pwl] = [ 0 {init_d * v:.6g} $t0 {a * v:.6g} $t1 {b * v:.6g} {tend * 1.01:.6g} {b * v:.6g} ]\n"
                    f"alter @v_c[pwl] = [ {clk} {tend * 1.01:.6g} {v if kind == 'ff' else 0:.6g} ]\n")
    else:
        def build(var):
            return (f"let ts = {tc50 - rd / 2:.6g} + ${var}\nset t0 = \"$&ts\"\nlet te = ts + {rd:.6g}\n"
                    f"set t1 = \"$&te\"\n"
                    f"alter @v_d[pwl] = [ 0 {init_d * v:.6g} $t0 {b * v:.6g} $t1 {a * v:.6g} {tend * 1.01:.6g} {a * v:.6g} ]\n"
                    f"alter @v_c[pwl] = [ {clk} {tend * 1.01:.6g} {v if kind == 'ff' else 0:.6g} ]\n")
    ok_level = f"(abs(vq - {b * v:.6g}) lt {LEVEL_TOL * v:.6g})"   # `lt`: `<` is a redirection in .control
    if kind == "latch" and what == "hold":
        def check():
            ext = "max" if b == 0 else "min"
            return (f"meas tran vq find v({dk.q}) at={tend:.6g}\n"
                    f"meas tran vx {ext} v({dk.q}) from={tc:.6g} to={tend:.6g}\n"
                    f"let ok = {ok_level} * (abs(vx - {b * v:.6g}) lt {LEVEL_TOL * v:.6g})\n")
        nominal = None
    else:
        # delay to Q: ff from the CLK edge; latch setup from D's 50 % crossing
        if kind == "ff":
            trig = f"trig {ref_cross}"
        else:
            trig = f"trig v({dk.d}) val={vm:.6g} {'rise' if b else 'fall'}=1"
        def check():
            return (f"meas tran vq find v({dk.q}) at={tend:.6g}\n"
                    f"let ok = 0\n"
                    f"if {ok_level}\n"
                    f"  meas tran dq {trig} targ v({dk.q}) val={vm:.6g} {edge_q}=1 from={0.15e-9 if kind == 'latch' else tc:.6g}\n"
                    f"  let ok = dq lt $dnom * {1 + PUSH_OUT}\n"
                    f"end\n")
        nominal = True
    if nominal:
        # nominal delay with the D edge far from the clock (setup: x = hi; hold: x = hi)
        dk.lines.append(f"set x = {hi:.6g}\n" + build("x") + f"tran {tend / steps:.4g} {tend * 1.005:.6g}\n"
                        + (f"meas tran dn {trig} targ v({dk.q}) val={vm:.6g} {edge_q}=1 "
                           f"from={0.15e-9 if kind == 'latch' else tc:.6g}\n")
                        + "set dnom = \"$&dn\"\necho RESULT nominal $dnom\ndestroy all\n")
    del ref_edge
    _search_deck(dk, lo, hi, build, check, iters, tend, steps)
    res = run(dk.text(), run_dir, f"{what}_{capture}_{d_slew:g}_{c_slew:g}")
    if res.get("hi_ok") != 1.0 or res.get("lo_ok") != 0.0 or "found" not in res:
        raise RuntimeError(f"{cell} {corner} {what} capture {capture} (D {d_slew} ns, CLK {c_slew} ns): search "
                           f"range [{lo * 1e9:.3g}, {hi * 1e9:.3g}] ns does not bracket the boundary "
                           f"(hi pass {res.get('hi_ok')}, lo pass {res.get('lo_ok')}); see {run_dir}")
    return res["found"] * 1e9


def pulse_search(netlist, cell, ports, pins, kind, corner, level, capture, run_dir, steps=SEARCH_STEPS,
                 iters=SEARCH_ITERS):
    """Minimum CLK pulse (ns, 50 %-50 %) of `level` ('high'/'low') with which Q still takes D = capture."""
    ax = kit_axes()
    a, b = 1 - capture, capture
    dk = _Deck(netlist, cell, ports, pins, corner, ax.loads[SEQ_LOAD_IDX], ff_nodeset(cell, kind, a, a, CORNERS[corner].vdd))
    v = dk.v
    rf = ramp_of(ax.slews[FAST_IDX])
    settle = SETTLE_BASE + SETTLE_PER_PF * ax.loads[SEQ_LOAD_IDX]
    ph = rf + settle
    if kind == "latch":        # CLK=1 D=a (Q=a); CLK v; D -> b; CLK high pulse
        t_c0, t_d = ph, 2 * ph
        t_p = 3 * ph
        pre = [(t_c0, rf, 0)]
        c_init, last = 1, 0
    elif level == "high":      # DC start (ff_nodeset) CLK=0 D=a, Q=a; D -> b; CLK high pulse
        pre = []
        t_d, t_p = 0.5 * ph, 1.5 * ph
        c_init, last = 0, 0
    else:                      # DC start CLK=1 D=a, Q=a; D -> b (CLK high); CLK low pulse then ^ captures b
        pre = []
        t_d, t_p = 0.5 * ph, 1.5 * ph
        c_init, last = 1, 1
    tend = t_p + MPW_MAX + rf + settle + 0.5e-9
    dwave = _pwl(_wave(v, a, [(t_d, rf, b)]))
    first = 1 if level == "high" else 0

    def build(var):
        pre_pts = _pwl(_wave(v, c_init, pre))
        return (f"let te = {t_p:.6g} + ${var}\nset t2 = \"$&te\"\nlet tf = te + {rf:.6g}\nset t3 = \"$&tf\"\n"
                f"alter @v_c[pwl] = [ {pre_pts} {t_p:.6g} {(1 - first) * v:.6g} {t_p + rf:.6g} {first * v:.6g} "
                f"$t2 {first * v:.6g} $t3 {(1 - first) * v:.6g} {tend * 1.01:.6g} {last * v if kind == 'ff' else 0:.6g} ]\n"
                f"alter @v_d[pwl] = [ {dwave} {tend * 1.01:.6g} {b * v:.6g} ]\n")
    def check():
        return (f"meas tran vq find v({dk.q}) at={tend:.6g}\n"
                f"let ok = abs(vq - {b * v:.6g}) lt {LEVEL_TOL * v:.6g}\n")
    _search_deck(dk, rf * 1.05, MPW_MAX, build, check, iters, tend, steps)
    res = run(dk.text(), run_dir, f"mpw_{level}_{capture}")
    if res.get("hi_ok") != 1.0 or "found" not in res:
        raise RuntimeError(f"{cell} {corner} min pulse {level}: no pass at {MPW_MAX * 1e9} ns; see {run_dir}")
    if res.get("lo_ok") == 1.0:
        return rf * 1.05 * 1e9     # passes already at the shortest pulse the bench makes
    return res["found"] * 1e9


# ---------------------------------------------------------------- state walk (leakage + logic)
def state_steps(kind: str) -> list[tuple[int, int, int | None]]:
    """(CLK, D, expected Q) at the end of each step (None: not yet defined); in each step D moves first and
    CLK half a step later. Every reachable (CLK, D, Q) state appears (latch 6, ff 8)."""
    if kind == "latch":
        return [(1, 0, 0), (1, 1, 1), (0, 1, 1), (0, 0, 1), (1, 0, 0), (0, 0, 0), (0, 1, 0), (1, 1, 1),
                (1, 0, 0)]
    return [(0, 0, None), (1, 0, 0), (1, 1, 0), (0, 1, 0), (0, 0, 0), (0, 1, 0), (1, 1, 1), (1, 0, 1),
            (0, 0, 1), (0, 1, 1), (1, 0, 0)]


def _walk_edges(seq, rf):
    """CLK and D edges of a state walk: in step n, D moves at n x STATE_STEP, CLK half a step later."""
    cw, dw = [], []
    c_prev, d_prev = seq[0][0], seq[0][1]
    for n, (c, d, _) in enumerate(seq[1:], 1):
        t = n * STATE_STEP
        if d != d_prev:
            dw.append((t, rf, d))
        if c != c_prev:
            cw.append((t + STATE_STEP / 2, rf, c))
        c_prev, d_prev = c, d
    return cw, dw


def simulate_states(netlist, cell, ports, pins, kind, corner, run_dir, steps=STEPS_PER_WINDOW):
    """[(clk, d, expected q, v(Q) V)] at the end of every step of state_steps(kind) (the logic check).
    Leakage is not read here: in a 2 ns step the floating stack nodes of disabled clocked inverters
    are far from their DC level (measured: 100-1000 pW swings), see simulate_leakage."""
    ax = kit_axes()
    dk = _Deck(netlist, cell, ports, pins, corner, ax.loads[SEQ_LOAD_IDX])
    v = dk.v
    rf = ramp_of(ax.slews[FAST_IDX])
    seq = state_steps(kind)
    cw, dw = _walk_edges(seq, rf)
    c_prev, d_prev = seq[-1][0], seq[-1][1]
    tend = len(seq) * STATE_STEP
    dk.lines.append(f"alter @v_c[pwl] = [ {_pwl(_wave(v, seq[0][0], cw))} {tend * 1.01:.6g} {c_prev * v:.6g} ]\n"
                    f"alter @v_d[pwl] = [ {_pwl(_wave(v, seq[0][1], dw))} {tend * 1.01:.6g} {d_prev * v:.6g} ]\n"
                    f"tran {STATE_STEP / steps:.4g} {tend * 1.002:.6g}\n")
    for n in range(len(seq)):
        t = (n + 1) * STATE_STEP - 1e-12
        dk.lines.append(f"meas tran s{n}_q find v({dk.q}) at={t:.6g}\n")
    res = run(dk.text(), run_dir, "states")
    out = []
    for n, (c, d, q) in enumerate(seq):
        if f"s{n}_q" not in res:
            raise RuntimeError(f"{cell} {corner}: state walk gave no value at step {n}; see {run_dir}/states.log")
        out.append((c, d, q, res[f"s{n}_q"]))
    return out


def leakage_states(kind: str) -> list[tuple[int, int, int]]:
    """Reachable (CLK, D, Q) states, each once, in state_steps order."""
    seen = []
    for c, d, q in state_steps(kind):
        if q is not None and (c, d, q) not in seen:
            seen.append((c, d, q))
    return seen


def simulate_leakage(netlist, cell, ports, pins, kind, corner, run_dir, hold=LEAK_HOLD):
    """[(clk, d, q, leakage pW)] per reachable state: the state walk is run up to the state's step, the
    inputs are then held for `hold` seconds and the supply current is averaged over its second half.
    (A DC operating point cannot pick the stored value of the redundant latches, and a 2 ns step leaves
    floating stack nodes far from their DC level.) Q must be at its rail at the end."""
    ax = kit_axes()
    rf = ramp_of(ax.slews[FAST_IDX])
    seq = state_steps(kind)
    out = []
    for c, d, q in leakage_states(kind):
        n = next(k for k, (cc, dd, qq) in enumerate(seq) if (cc, dd, qq) == (c, d, q))
        dk = _Deck(netlist, cell, ports, pins, corner, ax.loads[SEQ_LOAD_IDX])
        v = dk.v
        cw, dw = _walk_edges(seq[:n + 1], rf)
        t_state = (n + 1) * STATE_STEP
        tend = t_state + hold
        dk.lines.append(f"alter @v_c[pwl] = [ {_pwl(_wave(v, seq[0][0], cw))} {tend * 1.01:.6g} {c * v:.6g} ]\n"
                        f"alter @v_d[pwl] = [ {_pwl(_wave(v, seq[0][1], dw))} {tend * 1.01:.6g} {d * v:.6g} ]\n"
                        f"tran {t_state / STEPS_PER_WINDOW:.4g} {tend:.6g} 0 {hold / 20:.4g}\n"
                        f"meas tran q find v({dk.q}) at={tend * 0.999:.6g}\n"
                        f"meas tran i avg i(vdd) from={t_state + hold / 2:.6g} to={tend * 0.999:.6g}\n")
        res = run(dk.text(), run_dir, f"leak_{c}{d}{q}")
        if "q" not in res or "i" not in res or abs(res["q"] - q * v) > LEVEL_TOL * v:
            raise RuntimeError(f"{cell} {corner}: state CLK={c} D={d} did not hold Q={q} (got {res.get('q')}); "
                               f"see {run_dir}")
        out.append((c, d, q, -res["i"] * v * 1e12))
    return out


# ---------------------------------------------------------------- jobs for lodechain.char.characterize
def jobs(cell: str, kind: str, mseq: dict, net, ports, corner: str, run_dir: Path, drive: float):
    """[(key, callable)] of independent ngspice jobs for one cell and corner. `net` is the netlist to simulate:
    characterize passes sim_netlist's merged copy (merged once per cell there, for every kind)."""
    from .bench import ArcSpec, simulate_arc
    pins = pins_of(mseq, kind)
    d, c, q = pins
    ax = kit_axes()
    out = [(("states",), lambda: simulate_states(net, cell, ports, pins, kind, corner, run_dir / "states")),
           (("leak",), lambda: simulate_leakage(net, cell, ports, pins, kind, corner, run_dir / "leak"))]
    # one job per CLK-slew row (7 points each): the 49-point tables are the longest jobs, rows keep the pool busy
    for i in SEQ_TABLE_IDX:
        out.append((("clkq", i), lambda i=i: simulate_clkq(
            net, cell, ports, pins, kind, corner, run_dir / f"clkq_{i}", drive,
            points=[(i, j) for j in SEQ_TABLE_IDX])))
    if kind == "latch":
        arc = ArcSpec(d, q, True, {c: 1})
        for i in SEQ_TABLE_IDX:
            out.append((("dq", i), lambda i=i: simulate_arc(
                net, cell, ports, [d, c], [q], arc, corner, run_dir / f"dq_{i}", drive,
                points=[(i, j) for j in SEQ_TABLE_IDX], steps=SEQ_STEPS)))
    for what in ("setup", "hold"):
        for cap in (0, 1):
            for i in CONSTRAINT_POINTS:
                for j in CONSTRAINT_POINTS:
                    ds, cs = ax.constraint[i], ax.constraint[j]
                    out.append(((what, cap, i, j), lambda what=what, cap=cap, ds=ds, cs=cs: constraint_search(
                        net, cell, ports, pins, kind, corner, what, cap, ds, cs, run_dir / f"{what}_{cap}")))
    for level in (("high",) if kind == "latch" else ("high", "low")):
        for cap in (0, 1):
            out.append((("mpw", level, cap), lambda level=level, cap=cap: pulse_search(
                net, cell, ports, pins, kind, corner, level, cap, run_dir / f"mpw_{level}")))
    return out


def assemble(cell: str, kind: str, mseq: dict, res: dict) -> dict:
    """Fields of the characterization record from the job results (res: key -> result)."""
    d, c, q = pins_of(mseq, kind)
    ax = kit_axes()
    i1 = [ax.slews[i] for i in SEQ_TABLE_IDX]
    i2 = [ax.loads[j] for j in SEQ_TABLE_IDX]
    cap_pt = (SEQ_TABLE_IDX[0], SEQ_TABLE_IDX[0])

    def table(pts, key):
        return [[pts[(i, j)][key] for j in SEQ_TABLE_IDX] for i in SEQ_TABLE_IDX]
    def rows(name):   # the per-row jobs' points, merged
        return {pt: r for k, v in res.items() if k[0] == name for pt, r in v.items()}
    cq = rows("clkq")
    arcs = []
    if kind == "latch":
        pts = rows("dq")
        arcs.append(dict(related=d, pin=q, sense="positive_unate", timing_type="combinational", when="", side={c: 1},
                         index_1=i1, index_2=i2,
                         cell_rise=table(pts, "delay_rise"), cell_fall=table(pts, "delay_fall"),
                         rise_transition=table(pts, "tran_rise"), fall_transition=table(pts, "tran_fall"),
                         rise_power=table(pts, "energy_rise"), fall_power=table(pts, "energy_fall")))
    arcs.append(dict(related=c, pin=q, sense="non_unate", timing_type="rising_edge", when="", side={},
                     index_1=i1, index_2=i2,
                     cell_rise=table(cq, "delay_rise"), cell_fall=table(cq, "delay_fall"),
                     rise_transition=table(cq, "tran_rise"), fall_transition=table(cq, "tran_fall"),
                     rise_power=table(cq, "energy_rise"), fall_power=table(cq, "energy_fall")))
    edge = "falling" if kind == "latch" else "rising"
    cons = []
    idx = [ax.constraint[i] for i in CONSTRAINT_POINTS]
    for what in ("setup", "hold"):
        # rise_constraint: D rising (setup: capture 1; hold: D rises after the edge, capture 0)
        rise_cap, fall_cap = (1, 0) if what == "setup" else (0, 1)
        grid = lambda cap: [[res[(what, cap, i, j)] for j in CONSTRAINT_POINTS] for i in CONSTRAINT_POINTS]
        cons.append(dict(pin=d, related=c, timing_type=f"{what}_{edge}", index_1=idx, index_2=idx,
                         rise_constraint=grid(rise_cap), fall_constraint=grid(fall_cap)))
    mpw = {lvl: max(res[("mpw", lvl, cap)] for cap in (0, 1))
           for lvl in (("high",) if kind == "latch" else ("high", "low"))}
    p0 = cq[cap_pt]
    # D capacitance from a D edge while the cell holds (latch: CLK=0), so a transparent latch's load is not in it
    dpin = dict(rise_capacitance=p0["cd"], fall_capacitance=p0["cd"])
    leak = [dict(when=f"{'' if cc else '!'}{c}&{'' if dd else '!'}{d}&{'' if qq else '!'}{q}", value=p,
                 outputs={q: float(qq)}) for cc, dd, qq, p in res[("leak",)]]
    return dict(arcs=arcs, constraints=cons, min_pulse_width=mpw, leakage=leak,
                pins={d: dpin, c: dict(rise_capacitance=p0["cclk"], fall_capacitance=p0["cclk"], clock=True)},
                seq=dict(kind=kind, **mseq), states=[list(x) for x in res[("states",)]])
