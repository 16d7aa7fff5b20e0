"""Characterization of the level shifters and the isolation cell on their kpex-extracted netlists.

    python -m lodechain.views.ls_char [--corners typ slow] [--gds build/gds] [--out build/ls_char]

writes build/ls_char/<corner>/<cell>.json (Liberty data for lodechain.views.liberty_ls) and
build/ls_char/checks.json (the figures of reports/level_shifters.md). Extraction is
lodechain.extract.extract (kit LVS gate, then kpex 2.5D RC); ngspice runs through
lodechain.char.spice.run. The isolation cell (one supply) uses the library's own arc/DC benches
(lodechain.char.bench); the level shifters, with two supplies, use the benches below.

Conventions for two supplies (otherwise those of lodechain.char.bench):
- A swings 0..V_in, X 0..V_out; (V_in, V_out) = (VDD, VDDH) for the up-shifter, (VDDH, VDD) for the
  down-shifter. Delay: A at 50 % of V_in to X at 50 % of V_out. Slew: 20-80 % of the pin's own swing
  (the kit Liberty's thresholds, lodechain.char.kitlib).
- Energy per edge is split by supply: -V * integral(i(V)) minus that supply's static current over the
  window (the DC operating point of the state before the input's 50 % crossing, of the state after it from
  then on, solved in the same deck); for an X rise the C_load * V_out * (X step in the window) drawn for the
  load is taken off the output supply's share.
- A window is settled when X is within SWING_MARGIN of its rail AND every supply's mean current over the
  window's last SETTLE_AVG, less what still flows into the load, is within I_SETTLE of its static value:
  X alone says nothing of the cross-coupled pair's other node, which at ss/125 C still draws tens of uA
  from VDDH when X has settled (docs/level_shifters.md, "Characterization fixes").
- VDDH per corner: typ 3.30 V (with VDD 1.20 V, 25 C), slow 3.00 V (with VDD 1.08 V, 125 C), the
  pairing of the kit's IO Liberty (sg13g2_io typ 1p2V_3p3V, slow 1p08V_3p0V).
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import pickle
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..char.bench import ArcSpec, instance, simulate_arc, simulate_dc
from ..extract import extract, subckt_ports
from ..char.kitlib import kit_axes
from ..char.spice import CORNERS, Corner, corner_header, run
from ..jobs import usable_cores, write_atomic

REPO = Path(__file__).resolve().parents[2]
UP = ("lode_lsup_1", "lode_lsup_2")
DOWN = ("lode_lsdn_1", "lode_lsdn_2")
ISO = "lode_iso"
LS_CELLS = UP + DOWN
ALL_CELLS = LS_CELLS + (ISO,)
VDDH = {"typ": 3.30, "slow": 3.00, "fast": 3.60}
VDD_RANGE = (1.08, 1.32)        # core supply range the cells are specified for
VDDH_RANGE = (3.00, 3.60)       # 3.3 V supply range
SWING_MARGIN = 0.01             # output must settle within 1 % of its supply of each rail
STEPS_PER_WINDOW = 1000
T0 = 50e-12
SETTLE_BASE = {"up": 4.0e-9, "down": 1.5e-9}   # s: the up-shifter's supply currents need ~4 ns at ss/125 C
SETTLE_PER_PF = 40e-9           # s/pF (divided by drive), as lodechain.char.bench
I_SETTLE = 2e-9                 # A: a settled window's supply currents (less the load's) are this close to static
SETTLE_AVG = 100e-12            # s: ... averaged over this end of the window, at least 10 steps (a point value
                                # rings: the trapezoidal method alternates +-6 nA about the mean at ss/125 C)
SWEEP_SLEW_IDX, SWEEP_LOAD_IDX = 1, 2   # table point used for the supply sweeps and the report figures
DCD_PERIOD = 10e-9              # s: clock through the up/down pair (100 MHz, 50 % duty)
CACHE_TAG = "ls-char-3"         # bump when a bench changes: cached job results are keyed by it and the netlists


def drive(cell: str) -> int:
    return int(cell.rsplit("_", 1)[1]) if cell != ISO else 1


def swings(cell: str, vdd: float, vddh: float) -> tuple[float, float]:
    """(input swing, output swing) of a level shifter."""
    return (vdd, vddh) if cell in UP else (vddh, vdd)


@dataclass
class Dut:
    cell: str
    netlist: Path
    ports: list[str]

    def inst(self, name: str = "XDUT", a: str = "in_a", x: str = "out_x", vddh: str = "vddh",
             vdd: str = "vdd") -> str:
        conn = {"A": a, "X": x, "VDDH": vddh, "VDD": vdd, "VSS": "0"}
        return instance(self.netlist, self.cell, self.ports, conn).replace("XDUT", name)


def dut(cell: str, gds_dir: Path, pex_dir: Path) -> Dut:
    net = extract(Path(gds_dir) / f"{cell}.gds", cell, Path(pex_dir))
    return Dut(cell, net, subckt_ports(net, cell))


def _head(title: str, corner: str, vdd: float, vddh: float) -> str:
    return (f"* {title}\n" + corner_header(corner, hv=True) +
            f"Vdd vdd 0 {vdd:g}\nVh vddh 0 {vddh:g}\n")


# ------------------------------------------------------------------ arc tables (Liberty)
def _windows(slew_ns: float, load_pf: float, cell: str, factor: float):
    ax = kit_axes()
    ramp = slew_ns * 1e-9 / ((ax.slew_hi - ax.slew_lo) / 100)
    base = SETTLE_BASE["up" if cell in UP else "down"]
    w = ramp + factor * (base + SETTLE_PER_PF * load_pf / drive(cell))
    return ramp, T0 + w, T0 + 2 * w


def arc_deck(d: Dut, corner: str, points, factor: float) -> str:
    ax = kit_axes()
    c = CORNERS[corner]
    vdd, vh = c.vdd, VDDH[corner]
    vi, vo = swings(d.cell, vdd, vh)
    L = [_head(f"{d.cell} arc A->X {corner}", corner, vdd, vh), d.inst(),
         f"Va in_a 0 PULSE(0 {vi:g} {T0} 1e-11 1e-11 1e-9 1)\nVl out_x out_l 0\nCl out_l 0 1e-15\n",
         ".control\nset noaskquit\n"]
    for a in (0, 1):      # static currents of both states (the pulse's first value is its DC value)
        L.append(f"alter @va[pulse] = [ {vi * a:g} {vi * a:g} {T0} 1e-11 1e-11 1e-9 1 ]\nop\n")
        for s in ("vdd", "vh"):
            L.append(f"let st{a}_{s} = {s}#branch\necho RESULT st{a}_{s} $&st{a}_{s}\n")
        L.append("destroy all\n")
    lo, hi, mid = vo * ax.slew_lo / 100, vo * ax.slew_hi / 100, vo * ax.delay_pct / 100
    for (i, j) in points:
        ramp, t1, t2 = _windows(ax.slews[i], ax.loads[j], d.cell, factor)
        k = f"p{i}{j}"
        L.append(f"alter @va[pulse] = [ 0 {vi:g} {T0:.6g} {ramp:.6g} {ramp:.6g} {t1 - T0 - ramp:.6g} 1 ]\n"
                 f"alter cl = {ax.loads[j] * 1e-12:.6g}\n"
                 f"tran {t2 / STEPS_PER_WINDOW / 2:.4g} {t2 * 1.002:.6g}\n")
        for edge, a, b in (("rise", T0, t1), ("fall", t1, t2)):
            L.append(f"meas tran {k}_d_{edge} trig v(in_a) val={vi * ax.delay_pct / 100:.6g} {edge}=1 "
                     f"targ v(out_x) val={mid:.6g} {edge}=1\n")
            first, last = (lo, hi) if edge == "rise" else (hi, lo)
            L.append(f"meas tran {k}_t_{edge} trig v(out_x) val={first:.6g} {edge}=1 targ v(out_x) val={last:.6g} {edge}=1\n")
            for s in ("vdd", "vh", "va"):
                L.append(f"meas tran {k}_q{s}_{edge} integ i({s}) from={a:.6g} to={b:.6g}\n")
            avg = max(SETTLE_AVG, 10 * t2 / STEPS_PER_WINDOW / 2)      # at least 10 steps
            for s in ("vdd", "vh", "vl"):
                L.append(f"meas tran {k}_m{s}_{edge} avg i({s}) from={b - avg:.6g} to={b:.6g}\n")
            L.append(f"meas tran {k}_v_{edge} find v(out_x) at={b:.6g}\n")
        L.append(f"meas tran {k}_v0 find v(out_x) at={T0:.6g}\n")
        L.append("destroy all\n")
    L.append(".endc\n.end\n")
    return "".join(L)


def arc_points(res: dict, d: Dut, corner: str, points, factor: float) -> dict:
    """Table values of each point; None for a point whose windows have not settled (see the module doc)."""
    ax = kit_axes()
    c = CORNERS[corner]
    vdd, vh = c.vdd, VDDH[corner]
    vi, vo = swings(d.cell, vdd, vh)
    out_sup = "vh" if d.cell in UP else "vdd"
    static = [{s: res.get(f"st{a}_{s}") for s in ("vdd", "vh")} for a in (0, 1)]
    if any(v is None for st in static for v in st.values()):
        raise RuntimeError(f"{d.cell} {corner}: no static operating point in the arc deck")
    got = {}
    for (i, j) in points:
        k = f"p{i}{j}"
        need = [f"{k}_{q}_{e}" for q in ("d", "t", "qvdd", "qvh", "qva", "v", "mvdd", "mvh", "mvl") for e in ("rise", "fall")]
        if any(n not in res for n in need + [f"{k}_v0"]) or abs(res[f"{k}_v_rise"] - vo) > SWING_MARGIN * vo \
                or abs(res[f"{k}_v_fall"]) > SWING_MARGIN * vo:
            got[(i, j)] = None
            continue
        ramp, t1, t2 = _windows(ax.slews[i], ax.loads[j], d.cell, factor)
        cl = ax.loads[j] * 1e-12
        settled = True
        for edge, after in (("rise", 1), ("fall", 0)):
            for s in ("vdd", "vh"):
                m = res[f"{k}_m{s}_{edge}"]       # branch current: negative when the supply delivers
                if s == out_sup and edge == "rise":   # what still flows into the load (Vl: in series with it)
                    m += res[f"{k}_mvl_{edge}"]
                settled &= abs(m - static[after][s]) <= I_SETTLE
        if not settled:
            got[(i, j)] = None
            continue
        e = {}
        for s, v in (("vdd", vdd), ("vh", vh)):
            st0, st1 = static[0][s], static[1][s]
            er = -v * (res[f"{k}_q{s}_rise"] - st0 * ramp / 2 - st1 * (t1 - T0 - ramp / 2))
            ef = -v * (res[f"{k}_q{s}_fall"] - st1 * ramp / 2 - st0 * (t2 - t1 - ramp / 2))
            if s == out_sup:
                er -= cl * vo * (res[f"{k}_v_rise"] - res[f"{k}_v0"])
            e[s] = (er * 1e12, ef * 1e12)
        got[(i, j)] = dict(
            delay_rise=res[f"{k}_d_rise"] * 1e9, delay_fall=res[f"{k}_d_fall"] * 1e9,
            tran_rise=res[f"{k}_t_rise"] * 1e9, tran_fall=res[f"{k}_t_fall"] * 1e9,
            energy_vdd_rise=e["vdd"][0], energy_vdd_fall=e["vdd"][1],
            energy_vddh_rise=e["vh"][0], energy_vddh_fall=e["vh"][1],
            cin_rise=-res[f"{k}_qva_rise"] / vi * 1e12, cin_fall=res[f"{k}_qva_fall"] / vi * 1e12)
    return got


def simulate_ls_arc(d: Dut, corner: str, run_dir: Path, points=None, max_tries: int = 3) -> dict:
    """Table points of the A->X arc in one ngspice process (unsettled points rerun with longer windows)."""
    ax = kit_axes()
    todo = points or [(i, j) for i in range(len(ax.slews)) for j in range(len(ax.loads))]
    out, factor = {}, 1.0
    for attempt in range(max_tries):
        res = run(arc_deck(d, corner, todo, factor), run_dir, f"arc_{attempt}")
        got = arc_points(res, d, corner, todo, factor)
        out.update({p: g for p, g in got.items() if g is not None})
        todo = [p for p, g in got.items() if g is None]
        if not todo:
            return out
        factor *= 4
    raise RuntimeError(f"{d.cell} {corner}: points {todo} did not settle; see {run_dir}")


# ------------------------------------------------------------------ DC: static current and output levels
def dc_deck(d: Dut, corner: str, vdd: float, vh: float) -> str:
    vi, _ = swings(d.cell, vdd, vh)
    L = [_head(f"{d.cell} DC states {corner}", corner, vdd, vh), d.inst(),       # X open: no load current
         "Va in_a 0 0\n.control\nset noaskquit\n"]
    for n, a in enumerate((0, 1)):
        L.append(f"alter va dc = {vi * a:g}\nop\n")
        for q, expr in (("ivdd", "-vdd#branch"), ("ivddh", "-vh#branch"), ("x", "v(out_x)")):
            L.append(f"let s{n}_{q} = {expr}\necho RESULT s{n}_{q} $&s{n}_{q}\n")
        L.append("destroy all\n")
    L.append(".endc\n.end\n")
    return "".join(L)


def simulate_ls_dc(d: Dut, corner: str, run_dir: Path, vdd: float | None = None, vh: float | None = None):
    """[(A, I_VDD A, I_VDDH A, V(X))] for A = 0 and A = 1."""
    vdd = CORNERS[corner].vdd if vdd is None else vdd
    vh = VDDH[corner] if vh is None else vh
    res = run(dc_deck(d, corner, vdd, vh), run_dir, "dc")
    out = []
    for n in (0, 1):
        if f"s{n}_ivdd" not in res:
            raise RuntimeError(f"{d.cell} {corner}: DC state A={n} gave no result; see {run_dir}/dc.log")
        out.append((n, res[f"s{n}_ivdd"], res[f"s{n}_ivddh"], res[f"s{n}_x"]))
    return out


# ------------------------------------------------------------------ supply sweep: every VDD x VDDH corner switches
SWEEP_VDD = (VDD_RANGE[0], 1.20, VDD_RANGE[1])
SWEEP_VDDH = (VDDH_RANGE[0], 3.30, VDDH_RANGE[1])
# "Switches at every corner": the same supply grid at each model section of the kit (cornerMOSlv/hv.lib) at
# both temperature extremes of the slow/fast Liberty corners (-40 C, 125 C), on the extracted cells.
MODEL_SECTIONS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
GRID_TEMPS = (-40.0, 125.0)


def model_corners() -> list[Corner]:
    """Every model section x GRID_TEMPS, as Corner objects for the sweep (the supplies are set by the sweep)."""
    return [Corner(f"{s[4:]}_{t:g}C", s, 1.20, t) for s in MODEL_SECTIONS for t in GRID_TEMPS]


def sweep_deck(d: Dut, corner: "str | Corner", grid) -> str:
    ax = kit_axes()
    s, cl = ax.slews[SWEEP_SLEW_IDX], ax.loads[SWEEP_LOAD_IDX]
    L = [_head(f"{d.cell} supply sweep {getattr(corner, 'name', corner)}", corner, 1.2, 3.3), d.inst(),
         f"Va in_a 0 PULSE(0 1.2 {T0} 1e-11 1e-11 1e-9 1)\nCl out_x 0 {cl * 1e-12:.6g}\n",
         ".control\nset noaskquit\n"]
    for n, (vdd, vh) in enumerate(grid):
        vi, vo = swings(d.cell, vdd, vh)
        ramp, t1, t2 = _windows(s, cl, d.cell, 2.0)
        L.append(f"alter vdd dc = {vdd:g}\nalter vh dc = {vh:g}\n"
                 f"alter @va[pulse] = [ 0 {vi:g} {T0:.6g} {ramp:.6g} {ramp:.6g} {t1 - T0 - ramp:.6g} 1 ]\n"
                 f"tran {t2 / STEPS_PER_WINDOW / 2:.4g} {t2 * 1.002:.6g}\n")
        for edge, b in (("rise", t1), ("fall", t2)):
            L.append(f"meas tran g{n}_d_{edge} trig v(in_a) val={vi / 2:.6g} {edge}=1 targ v(out_x) val={vo / 2:.6g} {edge}=1\n"
                     f"meas tran g{n}_v_{edge} find v(out_x) at={b:.6g}\n")
        L.append("destroy all\n")
    L.append(".endc\n.end\n")
    return "".join(L)


def simulate_sweep(d: Dut, corner: "str | Corner", run_dir: Path) -> list[dict]:
    grid = [(vdd, vh) for vdd in SWEEP_VDD for vh in SWEEP_VDDH]
    res = run(sweep_deck(d, corner, grid), run_dir, "sweep")
    out = []
    for n, (vdd, vh) in enumerate(grid):
        _, vo = swings(d.cell, vdd, vh)
        r = {q: res.get(f"g{n}_{q}_{e}") for q in ("d", "v") for e in ("rise", "fall")}
        out.append(dict(vdd=vdd, vddh=vh, tplh=_ns(res.get(f"g{n}_d_rise")), tphl=_ns(res.get(f"g{n}_d_fall")),
                        v_high=res.get(f"g{n}_v_rise"), v_low=res.get(f"g{n}_v_fall"), v_out=vo,
                        switches=all(v is not None for v in r.values())
                        and abs(res[f"g{n}_v_rise"] - vo) <= SWING_MARGIN * vo
                        and abs(res[f"g{n}_v_fall"]) <= SWING_MARGIN * vo))
    return out


def _ns(x):
    return None if x is None else x * 1e9


# ------------------------------------------------------------------ DC transfer
def transfer_deck(d: Dut, corner: str, steps: int = 240) -> str:
    c = CORNERS[corner]
    vi, vo = swings(d.cell, c.vdd, VDDH[corner])
    st = vi / steps
    return "".join([
        _head(f"{d.cell} DC transfer {corner}", corner, c.vdd, VDDH[corner]), d.inst(),
        "Va in_a 0 0\nRx out_x 0 1e12\n.control\nset noaskquit\n",
        f"dc va 0 {vi:g} {st:.6g}\n",
        f"meas dc vm_up find v(in_a) when v(out_x)={vo / 2:.6g} cross=1\n",
        "let xs = v(out_x)\nlet dx = xs[1,length(xs)-1] - xs[0,length(xs)-2]\n",
        "let mn = minimum(dx)\necho RESULT dmin_up $&mn\n",
        "let x0 = xs[0]\nlet x1 = xs[length(xs)-1]\necho RESULT x_at0 $&x0\necho RESULT x_atv $&x1\n",
        f"dc va {vi:g} 0 {-st:.6g}\n",
        f"meas dc vm_dn find v(in_a) when v(out_x)={vo / 2:.6g} cross=1\n",
        ".endc\n.end\n"])


def simulate_transfer(d: Dut, corner: str, run_dir: Path) -> dict:
    c = CORNERS[corner]
    vi, vo = swings(d.cell, c.vdd, VDDH[corner])
    res = run(transfer_deck(d, corner), run_dir, "transfer")
    return dict(v_in=vi, v_out=vo, vm_up=res.get("vm_up"), vm_down=res.get("vm_dn"),
                x_at_0=res.get("x_at0"), x_at_vin=res.get("x_atv"), min_step=res.get("dmin_up"))


MONOTONIC_TOL = 1e-3            # of the output swing: ngspice's default RELTOL, the accuracy of each DC point


def transfer_ok(t: dict) -> bool:
    """Non-inverting, rail to rail within SWING_MARGIN at both input rails, monotonic (no step down on the
    way up larger than the solver's accuracy, MONOTONIC_TOL of the swing), one threshold inside the input
    swing on each sweep direction."""
    vo, vi = t["v_out"], t["v_in"]
    return (t["x_at_0"] is not None and t["x_at_vin"] is not None and abs(t["x_at_0"]) <= SWING_MARGIN * vo
            and abs(t["x_at_vin"] - vo) <= SWING_MARGIN * vo and t["min_step"] is not None
            and t["min_step"] >= -MONOTONIC_TOL * vo and t["vm_up"] is not None and t["vm_down"] is not None
            and 0 < t["vm_up"] < vi and 0 < t["vm_down"] < vi)


# ------------------------------------------------------------------ duty-cycle distortion through up + down
def dcd_deck(up: Dut, dn: Dut, corner: str, cycles: int = 3) -> str:
    ax = kit_axes()
    c = CORNERS[corner]
    vdd, vh = c.vdd, VDDH[corner]
    ramp = ax.slews[SWEEP_SLEW_IDX] * 1e-9 / ((ax.slew_hi - ax.slew_lo) / 100)
    p = DCD_PERIOD
    n = cycles
    return "".join([
        _head(f"duty-cycle distortion {up.cell} -> {dn.cell} {corner}", corner, vdd, vh),
        up.inst("XUP", a="in_a", x="mid"), dn.inst("XDN", a="mid", x="out_x"),
        f"Va in_a 0 PULSE(0 {vdd:g} {p / 2:.6g} {ramp:.6g} {ramp:.6g} {p / 2 - ramp:.6g} {p:.6g})\n",
        f"Cl out_x 0 {ax.loads[SWEEP_LOAD_IDX] * 1e-12:.6g}\n",
        f".tran {p / 4000:.4g} {p * (n + 1):.6g}\n.control\nset noaskquit\nrun\n",
        f"meas tran hin trig v(in_a) val={vdd / 2:.6g} rise={n} targ v(in_a) val={vdd / 2:.6g} fall={n}\n",
        f"meas tran hout trig v(out_x) val={vdd / 2:.6g} rise={n} targ v(out_x) val={vdd / 2:.6g} fall={n}\n",
        f"meas tran hmid trig v(mid) val={vh / 2:.6g} rise={n} targ v(mid) val={vh / 2:.6g} fall={n}\n",
        ".endc\n.end\n"])


def simulate_dcd(up: Dut, dn: Dut, corner: str, run_dir: Path) -> dict:
    res = run(dcd_deck(up, dn, corner), run_dir, "dcd")
    h_in, h_out, h_mid = res.get("hin"), res.get("hout"), res.get("hmid")
    if h_in is None or h_out is None or h_mid is None:
        raise RuntimeError(f"DCD {up.cell}->{dn.cell} {corner}: a measurement failed; see {run_dir}/dcd.log")
    return dict(period_ns=DCD_PERIOD * 1e9, high_in_ns=h_in * 1e9, high_mid_ns=h_mid * 1e9, high_out_ns=h_out * 1e9,
                dcd_ps=(h_out - h_in) * 1e12, dcd_pct=(h_out - h_in) / DCD_PERIOD * 100)


# ------------------------------------------------------------------ isolation cell (one supply): library benches
ISO_ARCS = [ArcSpec("A", "X", True, {"ISO": 0}), ArcSpec("ISO", "X", False, {"A": 1})]


def iso_states():
    return [dict(A=a, ISO=i) for a in (0, 1) for i in (0, 1)]


# ------------------------------------------------------------------ the whole run
def characterize(cells, corners, gds_dir: Path, out: Path, jobs: int | None = None, log=print) -> dict:
    jobs = jobs or usable_cores()
    pex = out / "pex"
    t0 = time.time()
    with ThreadPoolExecutor(jobs) as ex:
        duts = dict(zip(cells, ex.map(lambda c: dut(c, gds_dir, pex), cells)))
    log(f"extraction of {len(cells)} cells: {time.time() - t0:.1f} s", flush=True)
    t1 = time.time()
    work = []
    for c in cells:
        d = duts[c]
        for k in corners:
            rd = out / "runs" / k / c
            if c == ISO:
                for n, arc in enumerate(ISO_ARCS):
                    for i in range(len(kit_axes().slews)):      # one process per slew row
                        row = [(i, j) for j in range(len(kit_axes().loads))]
                        work.append(((c, k, f"arc{n}", i), lambda d=d, rd=rd, k=k, arc=arc, n=n, i=i, row=row:
                                     simulate_arc(d.netlist, d.cell, d.ports, ["A", "ISO"], ["X"], arc, k,
                                                  rd / f"arc{n}_{i}", 1.0, points=row)))
                work.append(((c, k, "dc", 0), lambda d=d, rd=rd, k=k: simulate_dc(
                    d.netlist, d.cell, d.ports, ["A", "ISO"], ["X"], k, iso_states(), rd)))
                continue
            for i in range(len(kit_axes().slews)):      # one process per slew row: 7 jobs per arc
                row = [(i, j) for j in range(len(kit_axes().loads))]
                work.append(((c, k, "arc", i), lambda d=d, rd=rd, k=k, row=row, i=i: simulate_ls_arc(
                    d, k, rd / f"arc{i}", row)))
            work.append(((c, k, "dc", 0), lambda d=d, rd=rd, k=k: simulate_ls_dc(d, k, rd / "dc")))
            work.append(((c, k, "sweep", 0), lambda d=d, rd=rd, k=k: simulate_sweep(d, k, rd / "sweep")))
            work.append(((c, k, "transfer", 0), lambda d=d, rd=rd, k=k: simulate_transfer(d, k, rd / "transfer")))
        if c != ISO:
            for mc in model_corners():
                work.append(((c, mc.name, "grid", 0), lambda d=d, mc=mc: simulate_sweep(
                    d, mc, out / "runs" / "grid" / mc.name / d.cell)))
        for k in corners:
            if c in UP and f"lode_lsdn_{drive(c)}" in duts:
                dn = duts[f"lode_lsdn_{drive(c)}"]
                work.append(((c, k, "dcd", 0), lambda d=d, dn=dn, k=k: simulate_dcd(
                    d, dn, k, out / "runs" / k / f"dcd_{d.cell}")))
    work.sort(key=lambda w: not w[0][2].startswith("arc"))
    stamp = {c: hashlib.sha256(CACHE_TAG.encode() + duts[c].netlist.read_bytes()).hexdigest() for c in cells}
    with ThreadPoolExecutor(jobs) as ex:
        futs = [(key, ex.submit(_cached, out / "cache", key, stamp, fn)) for key, fn in work]
        res = {key: f.result() for key, f in futs}
    log(f"simulation ({len(work)} ngspice jobs, {jobs} workers): {time.time() - t1:.1f} s")
    return dict(duts=duts, results=res)


def _cached(folder: Path, key: tuple, stamp: dict, fn):
    """Result of one job, reused when the job's cell netlist(s) and CACHE_TAG are unchanged (a long run that
    stops half way keeps what it finished). Build products only: build/ls_char/cache."""
    cells = [key[0]] + ([f"lode_lsdn_{drive(key[0])}"] if key[2] == "dcd" else [])
    h = hashlib.sha256("|".join([repr(key)] + [stamp.get(c, "") for c in cells]).encode()).hexdigest()
    f = Path(folder) / ("_".join(str(k) for k in key) + ".pkl")
    if f.exists():
        got = pickle.loads(f.read_bytes())
        if got[0] == h:
            return got[1]
    r = fn()
    write_atomic(f, pickle.dumps((h, r)))      # whole or absent for a concurrent reader
    return r


def arc_table(res: dict, cell: str, corner: str) -> dict:
    """The level shifter's A->X points, merged from the per-row jobs."""
    out = {}
    for i in range(len(kit_axes().slews)):
        out.update(res[(cell, corner, "arc", i)])
    return out


def _table(points: dict, key: str):
    ax = kit_axes()
    return [[points[(i, j)][key] for j in range(len(ax.loads))] for i in range(len(ax.slews))]


def cell_data(cell: str, corner: str, res: dict, gds_dir: Path) -> dict:
    """The JSON record one Liberty cell is written from."""
    from ..char.characterize import cell_size, when_str
    w, h = cell_size(Path(gds_dir) / f"{cell}.gds", cell)
    c = CORNERS[corner]
    d = dict(cell=cell, corner=corner, vdd=c.vdd, vddh=VDDH[corner], temp=c.temp, width=w, height=h,
             area=round(w * h, 4))
    if cell == ISO:
        dc = res[(cell, corner, "dc", 0)]
        d["leakage"] = [dict(when=when_str(st), value=p, outputs=vo) for st, p, vo in dc]
        d["arcs"] = []
        cin = {}
        from ..char.bench import PIN_CAP_POINT
        for n, arc in enumerate(ISO_ARCS):
            pts = {}
            for i in range(len(kit_axes().slews)):
                pts.update(res[(cell, corner, f"arc{n}", i)])
            d["arcs"].append(dict(related=arc.related, pin=arc.pin,
                                  sense="positive_unate" if arc.positive else "negative_unate",
                                  cell_rise=_table(pts, "delay_rise"), cell_fall=_table(pts, "delay_fall"),
                                  rise_transition=_table(pts, "tran_rise"), fall_transition=_table(pts, "tran_fall"),
                                  rise_power=_table(pts, "energy_rise"), fall_power=_table(pts, "energy_fall")))
            cin[arc.related] = pts[PIN_CAP_POINT]
        d["pins"] = {p: dict(rise_capacitance=v["cin_rise"], fall_capacitance=v["cin_fall"]) for p, v in cin.items()}
        return d
    pts = arc_table(res, cell, corner)
    from ..char.bench import PIN_CAP_POINT
    d["kind"] = "up" if cell in UP else "down"
    d["arc"] = dict(cell_rise=_table(pts, "delay_rise"), cell_fall=_table(pts, "delay_fall"),
                    rise_transition=_table(pts, "tran_rise"), fall_transition=_table(pts, "tran_fall"),
                    vdd_rise_power=_table(pts, "energy_vdd_rise"), vdd_fall_power=_table(pts, "energy_vdd_fall"),
                    vddh_rise_power=_table(pts, "energy_vddh_rise"), vddh_fall_power=_table(pts, "energy_vddh_fall"))
    p = pts[PIN_CAP_POINT]
    d["pins"] = {"A": dict(rise_capacitance=p["cin_rise"], fall_capacitance=p["cin_fall"])}
    d["static"] = [dict(a=a, i_vdd=ivdd, i_vddh=ivh, x=x) for a, ivdd, ivh, x in res[(cell, corner, "dc", 0)]]
    return d


def checks(cells, corners, res: dict) -> dict:
    """Report figures: static currents, sweep, transfer, DCD, delays at the report point."""
    ax = kit_axes()
    out = dict(report_point=dict(slew_ns=ax.slews[SWEEP_SLEW_IDX], load_pf=ax.loads[SWEEP_LOAD_IDX]),
               swing_margin=SWING_MARGIN, cells={})
    for c in cells:
        if c == ISO:
            continue
        for k in corners:
            r = dict(static=[dict(a=a, i_vdd=i1, i_vddh=i2, x=x) for a, i1, i2, x in res[(c, k, "dc", 0)]],
                     sweep=res[(c, k, "sweep", 0)], transfer=res[(c, k, "transfer", 0)])
            pts = arc_table(res, c, k)[(SWEEP_SLEW_IDX, SWEEP_LOAD_IDX)]
            r["tplh_ns"], r["tphl_ns"] = pts["delay_rise"], pts["delay_fall"]
            r["tr_ns"], r["tf_ns"] = pts["tran_rise"], pts["tran_fall"]
            if (c, k, "dcd", 0) in res:
                r["dcd"] = res[(c, k, "dcd", 0)]
            out["cells"].setdefault(c, {})[k] = r
        grid = {mc.name: res[(c, mc.name, "grid", 0)] for mc in model_corners() if (c, mc.name, "grid", 0) in res}
        if grid:
            out.setdefault("model_corners", {})[c] = grid
    return out


def report_tables(char_dir: Path) -> str:
    """Markdown tables of the measured figures (for reports/level_shifters.md) from checks.json + cell JSON."""
    ck = json.loads((Path(char_dir) / "checks.json").read_text())
    rp = ck["report_point"]
    L = [f"Report point: input slew {rp['slew_ns']} ns (20-80 %), load {rp['load_pf'] * 1000:g} fF.", "",
         "| cell | corner | area um^2 | tplh ns | tphl ns | tr ns | tf ns | A cap fF | I(VDD) A=0 / A=1 pA | I(VDDH) A=0 / A=1 pA |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for c, per in sorted(ck["cells"].items()):
        for k, r in sorted(per.items(), key=lambda kv: kv[0] != "typ"):
            d = json.loads((Path(char_dir) / k / f"{c}.json").read_text())
            cap = (d["pins"]["A"]["rise_capacitance"] + d["pins"]["A"]["fall_capacitance"]) / 2 * 1000
            s = {x["a"]: x for x in r["static"]}
            L.append(f"| {c} | {k} | {d['area']:.2f} | {r['tplh_ns']:.3f} | {r['tphl_ns']:.3f} | {r['tr_ns']:.3f} | "
                     f"{r['tf_ns']:.3f} | {cap:.2f} | {s[0]['i_vdd'] * 1e12:.1f} / {s[1]['i_vdd'] * 1e12:.1f} | "
                     + (f"{s[0]['i_vddh'] * 1e12:.1f} / {s[1]['i_vddh'] * 1e12:.1f} |" if c in UP else "no VDDH pin |"))
    L += ["", "Supply sweep (both edges switch, X within the swing margin); tplh / tphl in ns at the report point:", "",
          "| cell | corner | " + " | ".join(f"{v:g} V / {h:g} V" for v in SWEEP_VDD for h in SWEEP_VDDH) + " |",
          "|---|---|" + "---|" * (len(SWEEP_VDD) * len(SWEEP_VDDH))]
    for c, per in sorted(ck["cells"].items()):
        for k, r in sorted(per.items(), key=lambda kv: kv[0] != "typ"):
            L.append(f"| {c} | {k} | " + " | ".join(
                (f"{g['tplh']:.2f} / {g['tphl']:.2f}" if g["switches"] else "FAIL") for g in r["sweep"]) + " |")
    if ck.get("model_corners"):
        names = [mc.name for mc in model_corners()]
        L += ["", "Every model section at -40 C and 125 C on the same supply grid (9 points each): points that switch, "
                  "and the slowest tplh / tphl in ns (with its VDD / VDDH):", "",
              "| cell | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
        for c, per in sorted(ck["model_corners"].items()):
            cols = []
            for n in names:
                sw = per[n]
                ok = sum(1 for g in sw if g["switches"])
                worst = max((g for g in sw if g["switches"]), key=lambda g: max(g["tplh"], g["tphl"]), default=None)
                cols.append(f"{ok}/{len(sw)}" + (f", {worst['tplh']:.2f} / {worst['tphl']:.2f} ({worst['vdd']:g} / "
                                                 f"{worst['vddh']:g})" if worst else ""))
            L.append(f"| {c} | " + " | ".join(cols) + " |")
    L += ["", "DC transfer (X at 50 % of its supply): input threshold rising / falling sweep, output at the input rails:", "",
          "| cell | corner | V_in | VM up V | VM down V | X(A=0) V | X(A=V_in) V |", "|---|---|---|---|---|---|---|"]
    for c, per in sorted(ck["cells"].items()):
        for k, r in sorted(per.items(), key=lambda kv: kv[0] != "typ"):
            t = r["transfer"]
            L.append(f"| {c} | {k} | {t['v_in']:g} | {t['vm_up']:.3f} | {t['vm_down']:.3f} | {t['x_at_0']:.2g} | "
                     f"{t['x_at_vin']:.4g} |")
    L += ["", f"Duty-cycle distortion, 100 MHz 50 % clock on A of lsup_d, X of lsdn_d loaded with "
              f"{rp['load_pf'] * 1000:g} fF (high time out - high time in):", "",
          "| pair | corner | high in ns | high between ns | high out ns | DCD ps | DCD % of period |",
          "|---|---|---|---|---|---|---|"]
    for c, per in sorted(ck["cells"].items()):
        for k, r in sorted(per.items(), key=lambda kv: kv[0] != "typ"):
            if "dcd" in r:
                x = r["dcd"]
                L.append(f"| {c} -> lode_lsdn_{drive(c)} | {k} | {x['high_in_ns']:.3f} | {x['high_mid_ns']:.3f} | "
                         f"{x['high_out_ns']:.3f} | {x['dcd_ps']:.0f} | {x['dcd_pct']:.2f} |")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--report", type=Path, default=None, help="print the report tables of this char dir and exit")
    ap.add_argument("--corners", nargs="+", default=["typ", "slow"])
    ap.add_argument("--gds", type=Path, default=REPO / "build" / "gds")
    ap.add_argument("--out", type=Path, default=REPO / "build" / "ls_char")
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    if a.report:
        print(report_tables(a.report), end="")
        return 0
    os.environ["PDK"] = "ihp-sg13g2"
    cells = a.cells or list(ALL_CELLS)
    t = time.time()
    r = characterize(cells, a.corners, a.gds, a.out, a.jobs)
    for c in cells:
        for k in a.corners:
            p = a.out / k / f"{c}.json"
            p.parent.mkdir(parents=True, exist_ok=True)
            write_atomic(p, json.dumps(cell_data(c, k, r["results"], a.gds), indent=1, sort_keys=True) + "\n")
    (a.out / "checks.json").write_text(json.dumps(checks(cells, a.corners, r["results"]), indent=1, sort_keys=True) + "\n")
    print(f"characterized {len(cells)} cells x {len(a.corners)} corners in {time.time() - t:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
