"""The upset sweep: strike storage nodes of a latch in hold mode with double-exponential currents.

Protocol (one transient per batch of cases; every case is its own copy of the cell in the deck):
  CLK=1 (transparent) with D at the value to store, CLK falls at T_HOLD, D goes to the opposite value
  at T_DFLIP (so the latch must really hold), the strike starts at T_STRIKE on every struck node at
  once, and all storage nodes are read at T_STRIKE + SETTLE.
Pulse (Messenger): i(t) = Q/(tf - tr) * (exp(-t/tf) - exp(-t/tr)), ngspice EXP source, whose integral
is Q. Direction follows the node's stored value: a node at 1 is discharged, a node at 0 is charged.
Classes as the paper (refs/000_5c9153c56959bcdb.txt line 141): A = every storage node back to its
value, B = Q correct but some node not, F = Q not correct (flipped or undetermined).
A node is "correct" if it ends within 20 % of VDD of its correct rail or beyond that rail, "flipped"
within 20 % of the wrong rail or beyond it, "undetermined" between 20 % and 80 % of VDD (issue 6). A strike "flips" a struck node if the node crosses VDD/2 while
the pulse acts (checked per node; a case where some struck node did not flip did not test that node).
"""
from __future__ import annotations

import csv
import itertools
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from ..jobs import usable_cores
from .netlist import Subckt, read_subckt
from .ngspice import model_lines, run

VDD = 1.2
T_HOLD = 0.3e-9
T_DFLIP = 0.6e-9
T_STRIKE = 1.0e-9
SETTLE = 3.0e-9
FLIP_WINDOW = 1.0e-9     # struck nodes must cross VDD/2 within this time after the strike
MAXSTEP = 20e-12         # ngspice max step; the pulse's own PWL points set the steps during a strike
BATCH = 1                # cases per ngspice run: the cost per case grows with the batch (extracted LCTNUT, tt:
                         # 1.8 s for 1 case, 17.6 s for 4, 34.9 s for 8; hand CDL 0.85 / 3.6 / 8.6 s: measured)

# pulse shapes: name -> (rise tau, fall tau)
PULSES = {
    "paper": (0.1e-12, 3e-12),      # refs/000_5c9153c56959bcdb.txt line 201
    "slow130": (5e-12, 50e-12),     # slower pair, typical of 130 nm bulk collection (our choice)
}
Q_PAPER = 45e-15                     # "up to 45fC for a single node", line 201

LATCH_NODES = {
    "lode_lcdnut": [f"I{i}" for i in range(1, 9)] + ["Q"],
    "lode_lctnut": [f"I{i}" for i in range(1, 11)] + ["Q"],
    "lode_dlatch_ref": ["Q", "QB"],
}


@dataclass(frozen=True)
class Case:
    cell: str
    corner: str
    value: int                 # stored value (Q)
    nodes: tuple[str, ...]
    pulse: str
    charge: float              # per struck node, coulomb


@dataclass
class Result:
    case: Case
    cls: str                   # A, B or F
    struck_flipped: dict       # node -> bool (crossed VDD/2 during the pulse)
    final: dict                # node -> final voltage
    flipped: list = field(default_factory=list)
    undetermined: list = field(default_factory=list)
    delivered: dict = field(default_factory=dict)   # node -> charge the simulator delivered (C)

    @property
    def charge_error(self) -> float:
        """Largest relative error between delivered and requested charge over the struck nodes."""
        if not self.delivered or self.case.charge == 0:
            return 0.0
        return max(abs(q - self.case.charge) / self.case.charge for q in self.delivered.values())

    @property
    def tested(self) -> bool:
        return all(self.struck_flipped.values())

    def row(self) -> dict:
        c = self.case
        return {"cell": c.cell, "corner": c.corner, "stored": c.value, "nodes": " ".join(c.nodes),
                "n": len(c.nodes), "pulse": c.pulse, "charge_fC": round(c.charge * 1e15, 3), "class": self.cls,
                "all_struck_flipped": int(self.tested),
                "not_flipped": " ".join(n for n, f in self.struck_flipped.items() if not f),
                "flipped": " ".join(self.flipped), "undetermined": " ".join(self.undetermined),
                "q_final": round(self.final.get("Q", float("nan")), 3),
                "charge_err_pct": round(100 * self.charge_error, 2),
                "v_final": " ".join(f"{n}={v:.2f}" for n, v in self.final.items())}


def _id(s: str) -> str:
    return s.lower().replace(".", "_")


class Cell:
    """A latch netlist prepared for the sweep: its storage nodes exposed as ports."""

    def __init__(self, path: Path | str, name: str, nodes: list[str] | None = None):
        self.path = Path(path)
        self.sub: Subckt = read_subckt(path, name)
        self.name = self.sub.name
        self.nodes = list(nodes or LATCH_NODES[name])
        self.internal = [n for n in self.nodes if n.upper() not in {p.upper() for p in self.sub.ports}]
        self._ref: dict = {}

    def subckt_text(self) -> str:
        return self.sub.text(name=self.name + "_s", expose=self.internal, merge_caps=True)

    def instance(self, i: int, d: str) -> str:
        conn = {"D": d, "CLK": "clk", "Q": f"c{i}_q", "VDD": "vdd", "VSS": "0"}
        conn.update({n.upper(): self.node_net(i, n) for n in self.nodes})
        # extracted netlists may make labelled internal nets ports: those go to this copy's own nets
        nets = [conn.get(p.upper(), f"c{i}_{_id(p)}") for p in self.sub.ports]
        nets += [f"c{i}_{_id(n)}" for n in self.internal]
        return f"X{i} {' '.join(nets)} {self.name}_s\n"

    def node_net(self, i: int, node: str) -> str:
        return f"c{i}_{_id(node)}"

    def reference(self, corner: str, value: int) -> dict[str, int]:
        """Logic value of every storage node when `value` is held (from an unstruck simulation)."""
        key = (corner, value)
        if key not in self._ref:
            deck = _deck(self, corner, [Case(self.name, corner, value, (), "paper", 0.0)])
            res = run(deck)
            ref = {}
            for n in self.nodes:
                v = res[f"f0_{_id(n)}"]
                if not (v < 0.2 * VDD or v > 0.8 * VDD):
                    raise RuntimeError(f"{self.name} {corner} holding {value}: {n} at {v:.3f} V")
                ref[n] = int(v > VDD / 2)
            if ref.get("Q", value) != value:
                raise RuntimeError(f"{self.name} {corner}: Q does not hold {value}")
            self._ref[key] = ref
        return self._ref[key]


def pulse_points(q: float, tr: float, tf: float, n: int = 80) -> list[tuple[float, float]]:
    """Messenger double exponential (t from 0, amperes), sampled on a geometric time grid from tr/4
    to 12 tf and scaled so its trapezoid integral is exactly q. As a PWL source every point is a
    breakpoint of ngspice's time step, so the 0.1 ps edge is not stepped over (an EXP source with a
    5 ps max step delivered only 68 % of the charge: measured)."""
    import math
    t0, t1 = tr / 4, 12 * tf
    ts = [0.0] + [t0 * (t1 / t0) ** (k / (n - 1)) for k in range(n)]
    ts.append(t1 * 1.05)
    i = [(math.exp(-t / tf) - math.exp(-t / tr)) for t in ts]
    i[-1] = 0.0
    area = sum((ts[k + 1] - ts[k]) * (i[k] + i[k + 1]) / 2 for k in range(len(ts) - 1))
    return list(zip(ts, [q * x / area for x in i]))


def pulse_pwl(q: float, tr: float, tf: float, t_start: float) -> str:
    pts = pulse_points(q, tr, tf)
    return "PWL(0 0 " + " ".join(f"{(t_start + t)*1e9:.7f}n {v:.6e}" for t, v in pts) + ")"


def _pwl(t_v):
    return "PWL(" + " ".join(f"{t*1e9:.4f}n {v:.3f}" for t, v in t_v) + ")"


def _deck(cell: Cell, corner: str, cases: list[Case], refs: dict | None = None) -> str:
    edge = 30e-12
    tend = T_STRIKE + SETTLE
    lines = [f"* upset sweep {cell.name} {corner}\n", model_lines(corner), cell.subckt_text()]
    lines.append(f"Vdd vdd 0 {VDD}\n")
    lines.append(f"Vclk clk 0 {_pwl([(0, VDD), (T_HOLD, VDD), (T_HOLD + edge, 0)])}\n")
    for v in (0, 1):
        lv, nv = v * VDD, (1 - v) * VDD
        lines.append(f"Vd{v} d{v} 0 {_pwl([(0, lv), (T_DFLIP, lv), (T_DFLIP + edge, nv)])}\n")
    pulses = {c.pulse for c in cases}
    if len(pulses) != 1:
        raise ValueError("one pulse shape per deck")
    tr, tf = PULSES[pulses.pop()]
    meas = []
    for i, c in enumerate(cases):
        lines.append(cell.instance(i, f"d{c.value}"))
        for n in c.nodes:
            net = cell.node_net(i, n)
            at1 = refs[c.value][n]
            # current out of the node (to ground) for a node at 1, into it for a node at 0
            ts = T_STRIKE * 1e9
            # the source pushes current from `a` to `b`; a 0 V meter in series measures what the
            # simulator really delivered (its integral must equal the charge: checked per case)
            m = f"m{i}_{_id(n)}"
            a, b = (net, m) if at1 else (m, net)
            lines.append(f"I{i}_{_id(n)} {a} {b} {pulse_pwl(c.charge, tr, tf, T_STRIKE)}\n")
            if at1:
                lines.append(f"V{m} {m} 0 0\n")
            else:
                lines.append(f"V{m} 0 {m} 0\n")
            meas.append(f".meas tran q{i}_{_id(n)} integ i(v{m}) from={ts}n to={(tend - 20e-12)*1e9:.4f}n\n")
            kind = "min" if at1 else "max"
            meas.append(f".meas tran e{i}_{_id(n)} {kind} v({net}) from={ts}n to={(T_STRIKE+FLIP_WINDOW)*1e9}n\n")
        for n in cell.nodes:
            meas.append(f".meas tran f{i}_{_id(n)} find v({cell.node_net(i, n)}) at={(tend - 20e-12)*1e9:.4f}n\n")
    lines.append(f".tran 0.5p {tend*1e9:.4f}n 0 {MAXSTEP*1e12:.3f}p\n")
    # KLU: 1.8x faster on the extracted, cap-merged LCTNUT than the default solver; same node voltages
    # (within 2e-5 V on the 4 cases compared; the kit .spiceinit warns KLU may not suit every simulation)
    lines.append(".option klu\n.option method=gear reltol=1e-3\n")
    lines += meas
    lines.append(".end\n")
    return "".join(lines)


def classify(cell: Cell, case: Case, res: dict, i: int, ref: dict) -> Result:
    final, flipped, und, struck = {}, [], [], {}
    for n in cell.nodes:
        v = res[f"f{i}_{_id(n)}"]
        final[n] = v
        # distance from the correct rail towards the wrong one, in VDD: a node beyond its correct rail
        # (a floating Q pushed below VSS by coupling, -0.24 V measured) is correct, not undetermined
        x = (v / VDD) if ref[n] == 0 else (1 - v / VDD)
        if x <= 0.2:
            continue
        if x >= 0.8:
            flipped.append(n)
        else:
            und.append(n)
    delivered = {}
    for n in case.nodes:
        delivered[n] = abs(res[f"q{i}_{_id(n)}"])
        e = res[f"e{i}_{_id(n)}"]
        struck[n] = e < VDD / 2 if ref[n] else e > VDD / 2
    q_ok = "Q" not in flipped and "Q" not in und
    cls = "A" if not flipped and not und else ("B" if q_ok else "F")
    return Result(case, cls, struck, final, flipped, und, delivered)


def references(path: str, name: str, nodes: list[str] | None, corner: str) -> dict:
    cell = Cell(path, name, nodes)
    return {v: cell.reference(corner, v) for v in (0, 1)}


def run_batch(path: str, name: str, nodes: list[str] | None, cases: list[Case], refs: dict | None = None) -> list[Result]:
    cell = Cell(path, name, nodes)
    corner = cases[0].corner
    if refs is None:
        refs = references(path, name, nodes, corner)
    res = run(_deck(cell, corner, cases, refs))
    return [classify(cell, c, res, i, refs[c.value]) for i, c in enumerate(cases)]


def enumerate_cases(cell: str, nodes: list[str], corners=("tt", "ss"), values=(0, 1), sizes=(1, 2, 3),
                    pulses=("paper",), charges=(Q_PAPER,)) -> list[Case]:
    out = []
    for corner, pulse, q, v, k in itertools.product(corners, pulses, charges, values, sizes):
        for combo in itertools.combinations(nodes, k):
            out.append(Case(cell, corner, v, combo, pulse, q))
    return out


def sweep(path: Path | str, name: str, cases: list[Case], nodes: list[str] | None = None,
          jobs: int | None = None, batch: int = BATCH) -> list[Result]:
    """Run `cases` in batches of `batch` copies per ngspice run, `jobs` runs at a time (default nproc)."""
    groups: dict = {}
    for c in cases:
        groups.setdefault((c.corner, c.pulse), []).append(c)
    work = []
    for g in groups.values():
        for k in range(0, len(g), batch):
            work.append(g[k:k + batch])
    jobs = jobs or usable_cores()
    out: list[Result] = []
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        corners = sorted({c.corner for c in cases})
        rf = {k: ex.submit(references, str(path), name, nodes, k) for k in corners}
        refs = {k: f.result() for k, f in rf.items()}
        futs = [ex.submit(run_batch, str(path), name, nodes, w, refs[w[0].corner]) for w in work]
        for f in futs:
            out.extend(f.result())
    return out


def write_csv(results: list[Result], path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = [r.row() for r in results]
    with open(path, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)


def waveform(path: str, name: str, case: Case, png: Path, nodes: list[str] | None = None) -> Path:
    """Picture of one case: every storage node against time around the strike (run-time output only)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    cell = Cell(path, name, nodes)
    refs = references(path, name, nodes, case.corner)
    deck = _deck(cell, case.corner, [case], refs)
    vecs = " ".join(f"v({cell.node_net(0, n)})" for n in cell.nodes)
    deck = deck.replace(".end\n", f".control\nrun\nwrdata wave.txt {vecs}\nquit\n.endc\n.end\n")
    got: dict = {}
    run(deck, fetch=("wave.txt",), fetched=got)
    rows = [list(map(float, ln.split())) for ln in got["wave.txt"].splitlines() if ln.strip()]
    fig, ax = plt.subplots(figsize=(8, 4.5))
    for k, n in enumerate(cell.nodes):
        t = [r[2 * k] * 1e9 for r in rows]
        v = [r[2 * k + 1] for r in rows]
        ax.plot(t, v, lw=2.2 if n == "Q" else 1.0, label=n + (" *" if n in case.nodes else ""))
    ax.set_xlim((T_STRIKE - 0.1e-9) * 1e9, (T_STRIKE + SETTLE) * 1e9)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title(f"{name} {case.corner} stored {case.value}: strike {', '.join(case.nodes)} "
                 f"({case.pulse}, {case.charge*1e15:.0f} fC each; * = struck)")
    ax.legend(ncol=6, fontsize=7)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=110)
    plt.close(fig)
    return png


def read_csv(path: Path) -> list[Result]:
    """Results back from write_csv (final voltages other than Q are not kept in the CSV)."""
    out = []
    with open(path) as fh:
        for row in csv.DictReader(fh):
            nodes = tuple(row["nodes"].split())
            case = Case(row["cell"], row["corner"], int(row["stored"]), nodes, row["pulse"],
                        float(row["charge_fC"]) * 1e-15)
            nf = set(row["not_flipped"].split())
            err = float(row.get("charge_err_pct") or 0) / 100
            final = {"Q": float(row["q_final"])}
            for kv in (row.get("v_final") or "").split():
                k, v = kv.split("=")
                final[k] = float(v)
            out.append(Result(case, row["class"], {n: n not in nf for n in nodes}, final,
                              row["flipped"].split(), row["undetermined"].split(),
                              {n: case.charge * (1 + err) for n in nodes}))
    return out


def cached_sweep(csv_path: Path, path, name: str, cases: list[Case], chunk: int = 240, **kw) -> list[Result]:
    """sweep() of the cases that csv_path does not hold yet; the CSV then holds all of them."""
    csv_path = Path(csv_path)
    have = {}
    if csv_path.exists():
        have = {_ckey(r.case): r for r in read_csv(csv_path)}
    todo = [c for c in cases if _ckey(c) not in have]
    for k in range(0, len(todo), chunk):       # the CSV is written after every chunk: a stopped run resumes
        t = time.time()
        for r in sweep(path, name, todo[k:k + chunk], **kw):
            have[_ckey(r.case)] = r
        write_csv(list(have.values()), csv_path)
        add_wall(csv_path, time.time() - t)
    return [have[_ckey(c)] for c in cases]


def add_wall(csv_path: Path, seconds: float) -> None:
    """Add the seconds spent computing a cached CSV to its `.wall` side file (so a re-run that finds
    the cache still reports what the results cost)."""
    w = Path(csv_path).with_suffix(".wall")
    prev = float(w.read_text()) if w.exists() else 0.0
    w.write_text(f"{prev + seconds:.1f}\n")


def wall_of(*csv_paths: Path) -> float:
    return sum(float(p.with_suffix(".wall").read_text()) for p in map(Path, csv_paths) if p.with_suffix(".wall").exists())


def _ckey(c: Case):
    return (c.cell, c.corner, c.value, c.nodes, c.pulse, round(c.charge * 1e18))
