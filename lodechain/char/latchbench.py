"""Transient benches for the latches and the flip-flop of issue 5 on extracted (kpex RC) netlists.

Two uses, one deck writer:
- functional(): the behaviour checks of issue 5 at a corner -- a positive latch is transparent while
  CLK=1 (Q follows D both ways) and holds while CLK=0 (for both stored values, with D moving); the
  flip-flop takes D at the rising CLK edge and holds it for the rest of the period. Q is sampled at fixed
  times and compared with the expected level (within LEVEL_TOL of a rail).
- table5(): one bench for every latch (ours and the kit's sg13g2_dlhq_1): D->Q delay in transparent
  mode and the paper's "average of dynamic and static power" (refs/000_5c9153c56959bcdb.txt line 235).

Bench conventions: the DUT has its own supply `vdut` (so its power is measured alone); VSS is node 0;
for table5 the inputs are driven by kit sg13g2_buf_1 cells and Q drives one kit sg13g2_inv_1 (both from
the kit's transistor-level spice, on the separate supply `vdd`); for functional() the inputs are ideal
ramps of EDGE and Q carries LOAD_F. Extra subcircuit ports (the labelled internal nodes I1.., which
kpex turns into ports) are tied to private nodes `int_<name>`.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..rules import kit_file
from ..extract import subckt_ports
from .spice import CORNERS, corner_header, run

EDGE = 50e-12          # s, 0-100 % ramp of the ideal sources
LOAD_F = 5e-15         # F on Q in the functional bench
LEVEL_TOL = 0.1        # Q must be within 10 % of VDD of the expected rail at a sample
UNIT = 1e-9            # s, one phase of the functional stimulus
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


@dataclass(frozen=True)
class Pins:
    d: str
    clk: str
    q: str


OUR_PINS = Pins("D", "CLK", "Q")
KIT_PINS = Pins("D", "GATE", "Q")


def _pwl(times_levels: list[tuple[float, int]], vdd: float) -> str:
    """PWL of ideal ramps: (time of the edge start, new level) after an initial level at t=0."""
    pts = [(0.0, times_levels[0][1])]
    for t, v in times_levels[1:]:
        pts.append((t, pts[-1][1]))
        pts.append((t + EDGE, v))
    return "PWL(" + " ".join(f"{t:.4g} {v * vdd:.4g}" for t, v in pts) + ")"


def _instance(netlist: Path, cell: str, pins: Pins, swap_d_clk: bool = False) -> str:
    conn = []
    for p in subckt_ports(netlist, cell):
        u = p.upper()
        if u == "VDD":
            conn.append("vdut")
        elif u == "VSS":
            conn.append("0")
        elif p == pins.d:
            conn.append("clk" if swap_d_clk else "d")
        elif p == pins.clk:
            conn.append("d" if swap_d_clk else "clk")
        elif p == pins.q:
            conn.append("q")
        else:
            conn.append(f"int_{p.lower()}")
    return f".include {Path(netlist).resolve()}\nXDUT {' '.join(conn)} {cell}\n"


# functional stimulus: (edges of CLK, edges of D, samples (time, expected Q)), times in UNIT
LATCH_STIM = (
    [(0, 1), (2, 0), (3, 1), (4, 0), (5, 1)],
    [(0, 0), (1, 1), (2.25, 0), (3.4, 1), (4.6, 0), (5.5, 1)],
    # CLK=1: Q=0 then Q=1 (transparent both ways); CLK=0 from 2: D falls at 2.25, Q holds 1;
    # CLK=1 at 3: Q=0; D rises at 3.4: Q=1; CLK=0 at 4, D falls at 4.6: Q holds 1 ...
    [(0.95, 0), (1.95, 1), (2.95, 1), (3.3, 0), (3.95, 1), (4.95, 1), (5.95, 1)],
)
# second latch pattern: hold a 0 while D rises
LATCH_STIM0 = (
    [(0, 1), (1, 0), (2, 1), (3, 0)],
    [(0, 0), (1.25, 1), (2.25, 0), (3.25, 1)],
    [(0.95, 0), (1.95, 0), (2.95, 0), (3.95, 0)],
)


def _concat(a, b, shift: float):
    return tuple(list(x) + [(t + shift, v) for t, v in y] for x, y in zip(a, b))


# the whole latch check: both patterns, one run
LATCH = _concat(LATCH_STIM, LATCH_STIM0, 6)
# flip-flop, rising edge: CLK low/high phases of 1 UNIT; rising edges at 1, 3, 5, 7
FF_STIM = (
    [(0, 0), (1, 1), (2, 0), (3, 1), (4, 0), (5, 1), (6, 0), (7, 1)],
    [(0, 0), (0.25, 1), (1.5, 0), (3.5, 1), (4.25, 0), (4.5, 1), (5.5, 0), (6.25, 1), (6.6, 0)],
    # edge 1 takes 1; D falls while CLK=1 (1.5): Q stays 1; edge 3 takes 0; D rises at 3.5 (CLK=1): Q
    # stays 0; D toggles while CLK=0 (4.25, 4.5); edge 5 takes 1; D falls at 5.5: Q stays 1; edge 7 takes 0
    [(1.95, 1), (2.95, 1), (3.95, 0), (4.95, 0), (5.95, 1), (6.95, 1), (7.95, 0)],
)


def functional_deck(netlist: Path, cell: str, corner: str, stim, swap_d_clk: bool = False) -> str:
    c = CORNERS[corner]
    clk, d, samples = stim
    tend = (max(t for t, _ in samples) + 0.05) * UNIT
    lines = [f"* functional bench {cell} {corner}", corner_header(corner),
             _instance(netlist, cell, OUR_PINS, swap_d_clk),
             f"Vdut vdut 0 {c.vdd}",
             f"Vclk clk 0 {_pwl([(t * UNIT, v) for t, v in clk], c.vdd)}",
             f"Vd d 0 {_pwl([(t * UNIT, v) for t, v in d], c.vdd)}",
             f"Cq q 0 {LOAD_F}",
             f".tran {UNIT / 50:.4g} {tend:.4g}"]
    lines += [f".meas tran s{i} find v(q) at={t * UNIT:.6g}" for i, (t, _) in enumerate(samples)]
    lines.append(".end")
    return "\n".join(lines) + "\n"


@dataclass
class FuncResult:
    ok: bool
    samples: list[tuple[float, int, float]]   # (time s, expected level, measured V)
    vdd: float

    def failures(self) -> list[str]:
        out = []
        for t, e, v in self.samples:
            if abs(v - e * self.vdd) > LEVEL_TOL * self.vdd:
                out.append(f"t={t * 1e9:.2f} ns: Q={v:.3f} V, expected {e}")
        return out


def functional(netlist: Path, cell: str, corner: str, run_dir: Path, stim, swap_d_clk: bool = False) -> FuncResult:
    res = run(functional_deck(netlist, cell, corner, stim, swap_d_clk), run_dir, "func")
    vdd = CORNERS[corner].vdd
    samples = []
    for i, (t, e) in enumerate(stim[2]):
        v = res.get(f"s{i}")
        if v is None:
            raise RuntimeError(f"{cell} {corner}: sample s{i} missing; see {run_dir}/func.log")
        samples.append((t * UNIT, e, v))
    r = FuncResult(True, samples, vdd)
    r.ok = not r.failures()
    return r


# ---------------------------------------------------------------- Table 5 bench
T5_PERIOD = 2e-9       # s, CLK period of the dynamic-power window (500 MHz)
T5_HOLD = 2e-9         # s, hold windows that set the two stored states for the static part


DRIVER_CELLS = ("sg13g2_buf_1", "sg13g2_inv_1")


def driver_subckts() -> str:
    """The kit's transistor-level sg13g2_buf_1 and sg13g2_inv_1, read from the kit spice at run time.
    Only these two: including the whole kit file would also define sg13g2_dlhq_1, and ngspice keeps the
    first definition of a subcircuit -- the kit schematic would silently replace the extracted netlist."""
    text = kit_file(KIT_SPICE).read_text()
    out = []
    for name in DRIVER_CELLS:
        m = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M | re.I)
        if not m:
            raise RuntimeError(f"{name} not in the kit spice {KIT_SPICE}")
        out.append(m.group(0))
    return "\n".join(out)


def _bench(netlist: Path, cell: str, pins: Pins) -> list[str]:
    v = CORNERS["typ"].vdd
    return [f"* Table 5 bench {cell}", corner_header("typ"), driver_subckts(),
            _instance(netlist, cell, pins),
            f"Vdut vdut 0 {v}", f"Vdrv vdrv 0 {v}", f"Vld vld 0 {v}",
            "Xbclk clk clkin vdrv 0 sg13g2_buf_1", "Xbd d din vdrv 0 sg13g2_buf_1",
            "Xload qb q vld 0 sg13g2_inv_1"]


def table5_deck(netlist: Path, cell: str, pins: Pins) -> tuple[str, float, list[tuple[float, float]]]:
    """Transient deck (tt, 1.20 V, 25 C), one time axis:
    1. delay: CLK=1, D rises at 1 ns and falls at 2 ns; D->Q 50 % delays at the cell pins;
    2. dynamic: 4 CLK periods (50 % duty) from 4 ns, D toggling once per period in the transparent half;
    3. two hold windows (CLK=0) storing 1 then 0 (a check that the cell holds in this bench).
    Static power comes from static_deck (DC): supply currents this small are numerical noise in a
    transient (measured: 1-8 nA on the kit latch 20 ns into hold, where its DC leakage is 0.3 nA)."""
    v = CORNERS["typ"].vdd
    t_dyn = 4e-9
    clk = [(0.0, 1)]
    for k in range(4):
        t = t_dyn + k * T5_PERIOD
        clk += [(t, 1), (t + T5_PERIOD / 2, 0)]
    t_dyn_end = t_dyn + 4 * T5_PERIOD
    ts = t_dyn_end
    t2 = ts + 1e-9 + T5_HOLD
    clk += [(ts, 1), (ts + 1e-9, 0), (t2, 1), (t2 + 1e-9, 0)]
    d = [(0.0, 0), (1e-9, 1), (2e-9, 0)]
    for k in range(4):
        d.append((t_dyn + k * T5_PERIOD + 0.2e-9, 1 if k % 2 == 0 else 0))
    d += [(ts + 0.2e-9, 1), (t2 + 0.2e-9, 0)]
    dedupe = lambda pts: [p for i, p in enumerate(pts) if i == 0 or p[0] > pts[i - 1][0]]
    holds = [(ts + 1e-9, ts + 1e-9 + T5_HOLD), (t2 + 1e-9, t2 + 1e-9 + T5_HOLD)]
    lines = _bench(netlist, cell, pins) + [
        f"Vclkin clkin 0 {_pwl(dedupe(clk), v)}", f"Vdin din 0 {_pwl(dedupe(d), v)}",
        f".tran 5p {holds[1][1] + 0.05e-9:.4g}",
        ".meas tran tr trig v(d) val=0.6 rise=1 targ v(q) val=0.6 rise=1",
        ".meas tran tf trig v(d) val=0.6 fall=1 targ v(q) val=0.6 fall=1",
        *[f".meas tran edyn{sup} integ par('-v({sup})*i(V{sup[1:]})') from={t_dyn:.4g} to={t_dyn_end:.4g}"
          for sup in ("vdut", "vdrv")],
        *[f".meas tran h{k} find v(q) at={b:.4g}" for k, (_, b) in enumerate(holds)],
        ".end"]
    return "\n".join(lines) + "\n", t_dyn_end - t_dyn, holds


def static_deck(netlist: Path, cell: str, pins: Pins, stored: int) -> str:
    """Hold-mode DC point storing `stored`: a DC sweep of the clock from open (transparent, a unique
    state set by D) to closed; the sweep continues each point from the last, so the latch keeps the
    value D wrote, and the supplies' power is read at CLK=0 (D still equal to the stored value)."""
    v = CORNERS["typ"].vdd
    lines = _bench(netlist, cell, pins) + [
        f"Vclkin clkin 0 {v}", f"Vdin din 0 {stored * v}",
        f".dc Vclkin {v} 0 {-v / 60:.4g}",
        ".meas dc pdut find par('-v(vdut)*i(Vdut)') at=0",
        ".meas dc pdrv find par('-v(vdrv)*i(Vdrv)') at=0",
        ".meas dc vq find v(q) at=0",
        ".end"]
    return "\n".join(lines) + "\n"


def table5_point(netlist: Path, cell: str, pins: Pins, run_dir: Path) -> dict:
    deck, t_dyn, holds = table5_deck(netlist, cell, pins)
    r = run(deck, run_dir, "t5")
    v = CORNERS["typ"].vdd
    need = ("tr", "tf", "edynvdut", "edynvdrv", "h0", "h1")
    miss = [k for k in need if k not in r]
    if miss:
        raise RuntimeError(f"{cell}: Table 5 measurements {miss} missing; see {run_dir}/t5.log")
    out = {"delay_rise": r["tr"], "delay_fall": r["tf"], "delay": (r["tr"] + r["tf"]) / 2}
    for sup in ("vdut", "vdrv"):
        out[f"p_dyn_{sup}"] = r[f"edyn{sup}"] / t_dyn
    stat = {"vdut": [], "vdrv": []}
    for k, stored in ((0, 1), (1, 0)):
        if abs(r[f"h{k}"] - stored * v) > LEVEL_TOL * v:
            raise RuntimeError(f"{cell}: hold window {k} did not store {stored} (Q={r[f'h{k}']:.3f} V)")
        o = run(static_deck(netlist, cell, pins, stored), run_dir, f"static{stored}")
        if "vq" not in o or abs(o["vq"] - stored * v) > LEVEL_TOL * v:
            raise RuntimeError(f"{cell}: DC hold point for stored {stored} lost the state; see {run_dir}")
        stat["vdut"].append(o["pdut"])
        stat["vdrv"].append(o["pdrv"])
    for sup in ("vdut", "vdrv"):
        out[f"p_static_{sup}"] = sum(stat[sup]) / 2
    # the cell alone (Liberty convention) and the cell with what it draws through D and CLK (the
    # charge its inputs take comes from the driver buffers: a TG-input latch charges Q from D's driver)
    out["p_cell"] = (out["p_dyn_vdut"] + out["p_static_vdut"]) / 2
    out["p_drv"] = (out["p_dyn_vdrv"] + out["p_static_vdrv"]) / 2
    out["power"] = out["p_cell"] + out["p_drv"]
    return out
