"""Characterize cells on their extracted netlists: python -m lodechain.char.characterize [--corners typ slow] [cells]

Writes build/char/<corner>/<cell>.json (the data the Liberty, Verilog and datasheet writers read).
Work is split into ngspice jobs (one per cell x corner x arc, each batching all 49 table points, plus one
DC job per cell x corner) run on as many workers as this process has CPUs; kpex extractions also run in
parallel. Each ngspice run has a folder of its own (lodechain.char.spice.run).

Per kind (lodechain/cells/meta.py):
  comb        arcs for every input -> output pair that the function makes sensitive, one per sensitizing
              side-input state (each with a `when` where a pin has several such states),
              DC leakage and output levels for every input combination, pin capacitance.
  tie         DC: leakage and output level.
  tap, fill   DC: supply current with VDD applied (0 up to the solver; a short would show).
  latch, ff   lodechain.char.seq (if present) provides the arcs; else characterization refuses the cell.
  celem       lodechain.char.celem (C-elements: data and gate arcs, DC leakage, retention, logic walk).
"""
from __future__ import annotations

import argparse
import itertools
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..cells.meta import evaluate, function_inputs, meta, signal_pins
from ..jobs import usable_cores, write_atomic
from ..rules import layer
from .bench import PIN_CAP_POINT, ArcSpec, simulate_arc, simulate_dc
from ..extract import extract, subckt_ports
from .kitlib import kit_axes
from .seq import sim_netlist
from .spice import CORNERS

REPO = Path(__file__).resolve().parents[2]
NO_DEVICE_KINDS = ("tap", "fill")   # no devices: extracted without the LVS gate, checked to hold no device
ROW_H = 6.30   # um, row height of the template (lodechain.template)


def drive_of(cell: str) -> float:
    m = re.search(r"_(\d+)$", cell)
    return float(m.group(1)) if m else 1.0


def cell_size(gds: Path, cell: str) -> tuple[float, float]:
    """Width, height of the prBoundary of `cell` in its GDS (um)."""
    import gdstk
    lib = gdstk.read_gds(str(gds))
    c = next(x for x in lib.cells if x.name == cell)
    ln, dt = layer("prBoundary.boundary")
    boxes = [p.bounding_box() for p in c.polygons if p.layer == ln and p.datatype == dt]
    if len(boxes) != 1:
        raise ValueError(f"{cell}: expected one prBoundary shape, found {len(boxes)}")
    (x0, y0), (x1, y1) = boxes[0]
    return round(x1 - x0, 4), round(y1 - y0, 4)


def states(inputs: list[str]) -> list[dict[str, int]]:
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def when_str(st: dict[str, int]) -> str:
    return "&".join(p if v else f"!{p}" for p, v in sorted(st.items()))


def comb_arcs(cell: str) -> list[ArcSpec]:
    m = meta(cell)
    inputs, outputs = signal_pins(cell)
    arcs = []
    for o in outputs:
        f = m.functions[o]
        for p in inputs:
            if p not in function_inputs(f):
                continue
            others = [q for q in inputs if q != p]
            by_sense: dict[bool, list[dict]] = {}
            for side in states(others):
                lo, hi = evaluate(f, {**side, p: 0}), evaluate(f, {**side, p: 1})
                if lo != hi:
                    by_sense.setdefault(hi == 1, []).append(side)
            # every sensitizing state is an arc of its own, with a `when` as soon as there are several: the
            # delay depends on the state (lode_mux2_1 A1->X cell_fall at 0.0186 ns / 1 fF, typ: 93 ps with
            # A0 = 0, 125 ps with A0 = 1); STA without case analysis takes the worst of them
            n_states = sum(len(v) for v in by_sense.values())
            for positive, sides in sorted(by_sense.items(), reverse=True):
                for side in sides:
                    arcs.append(ArcSpec(p, o, positive, side, when_str(side) if n_states > 1 and side else ""))
    return arcs


def _table(points: dict, key: str) -> list[list[float]]:
    ax = kit_axes()
    return [[points[(i, j)][key] for j in range(len(ax.loads))] for i in range(len(ax.slews))]


def plan(cell: str, gds_dir: Path, pex_dir: Path):
    """(netlist, ports, inputs, outputs, arcs) for a cell; extraction happens here."""
    kind = meta(cell).kind
    net = extract(gds_dir / f"{cell}.gds", cell, pex_dir, lvs=kind not in NO_DEVICE_KINDS)
    inputs, outputs = signal_pins(cell)
    if kind in NO_DEVICE_KINDS and re.search(r"(?m)^X", net.read_text()):
        raise RuntimeError(f"{cell} is a {kind} cell but its extracted netlist has devices: {net}")
    if kind == "comb":
        arcs = comb_arcs(cell)
    elif kind in ("tie", "tap", "fill") or kind in seq_kinds():
        arcs = []
    else:
        raise NotImplementedError(f"{cell}: characterization of kind {kind!r} is not implemented")
    return net, subckt_ports(net, cell), inputs, outputs, arcs


def characterize(cells: list[str], corners: list[str], gds_dir: Path, out_dir: Path, jobs: int | None = None,
                 log=print) -> dict:
    jobs = jobs or usable_cores()
    pex_dir = out_dir / "pex"
    t0 = time.time()
    with ThreadPoolExecutor(jobs) as ex:
        plans = dict(zip(cells, ex.map(lambda c: plan(c, gds_dir, pex_dir), cells)))
    log(f"extraction of {len(cells)} cells: {time.time() - t0:.1f} s")
    t1 = time.time()
    work = []
    for cell in cells:
        net, ports, inputs, outputs, arcs = plans[cell]
        net = sim_netlist(net)      # the merged copy, simulated with KLU (seq.sim_netlist)
        for corner in corners:
            rd = out_dir / "runs" / corner / cell
            if meta(cell).kind == "celem":
                from . import celem
                for key, fn in celem.jobs(cell, meta(cell).seq, net, ports, corner, rd):
                    work.append((cell, corner, "seq", key, fn))
                continue
            if meta(cell).kind in seq_kinds():
                from . import seq
                for key, fn in seq.jobs(cell, meta(cell).kind, meta(cell).seq, net, ports, corner, rd, drive_of(cell)):
                    work.append((cell, corner, "seq", key, fn))
                continue
            work.append((cell, corner, "dc", None,
                         lambda net=net, ports=ports, i=inputs, o=outputs, corner=corner, rd=rd, cell=cell:
                         simulate_dc(net, cell, ports, i, o, corner, states(i), rd)))
            for n, arc in enumerate(arcs):
                work.append((cell, corner, "arc", n,
                             lambda net=net, ports=ports, i=inputs, o=outputs, corner=corner, rd=rd, cell=cell, arc=arc:
                             simulate_arc(net, cell, ports, i, o, arc, corner, rd, drive_of(cell))))
    # longest first: arcs before DC
    work.sort(key=lambda w: (w[2] not in ("arc", "seq"), w[2] != "seq"))
    times: dict = {}

    def timed(w):
        t = time.time()
        r = w[4]()
        times[(w[0], w[1], w[2], str(w[3]))] = time.time() - t
        return r
    with ThreadPoolExecutor(jobs) as ex:
        futs = [(w, ex.submit(timed, w)) for w in work]
        results = {(w[0], w[1], w[2], w[3]): f.result() for w, f in futs}
    cpu = os.times()
    log(f"simulation ({len(work)} ngspice jobs, {jobs} workers): {time.time() - t1:.1f} s wall; "
        f"CPU of all child processes so far {cpu.children_user + cpu.children_system:.1f} s")
    per_cell: dict = {}
    for (cell, corner, *_), t in times.items():
        per_cell[cell] = per_cell.get(cell, 0.0) + t
    out_dir.mkdir(parents=True, exist_ok=True)
    write_atomic(out_dir / "job_seconds.json", json.dumps({"per_cell": per_cell, "jobs": {
        " ".join(k): v for k, v in sorted(times.items())}}, indent=1, sort_keys=True))
    data = {}
    for cell in cells:
        net, ports, inputs, outputs, arcs = plans[cell]
        w, h = cell_size(gds_dir / f"{cell}.gds", cell)
        for corner in corners:
            c = CORNERS[corner]
            if meta(cell).kind == "celem":
                from . import celem
                res = {k[3]: v for k, v in results.items() if k[0] == cell and k[1] == corner}
                d = dict(cell=cell, kind="celem", corner=c.name, vdd=c.vdd, temp=c.temp, width=w, height=h,
                         area=round(w * h, 4), inputs=inputs, outputs=outputs, functions={})
                d.update(celem.assemble(cell, meta(cell).seq, res))
                data[(cell, corner)] = d
                continue
            if meta(cell).kind in seq_kinds():
                from . import seq
                res = {k[3]: v for k, v in results.items() if k[0] == cell and k[1] == corner}
                d = dict(cell=cell, kind=meta(cell).kind, corner=c.name, vdd=c.vdd, temp=c.temp, width=w, height=h,
                         area=round(w * h, 4), inputs=inputs, outputs=outputs, functions={})
                d.update(seq.assemble(cell, meta(cell).kind, meta(cell).seq, res))
                data[(cell, corner)] = d
                continue
            dc = results[(cell, corner, "dc", None)]
            d = dict(cell=cell, kind=meta(cell).kind, corner=c.name, vdd=c.vdd, temp=c.temp, width=w, height=h,
                     area=round(w * h, 4), inputs=inputs, outputs=outputs,
                     functions=meta(cell).functions,
                     leakage=[dict(when=when_str(st), value=p, outputs=vo) for st, p, vo in dc],
                     arcs=[], pins={})
            cin: dict[str, list] = {}
            for n, arc in enumerate(arcs):
                pts = results[(cell, corner, "arc", n)]
                d["arcs"].append(dict(
                    related=arc.related, pin=arc.pin, sense="positive_unate" if arc.positive else "negative_unate",
                    when=arc.when, side=arc.side,
                    cell_rise=_table(pts, "delay_rise"), cell_fall=_table(pts, "delay_fall"),
                    rise_transition=_table(pts, "tran_rise"), fall_transition=_table(pts, "tran_fall"),
                    rise_power=_table(pts, "energy_rise"), fall_power=_table(pts, "energy_fall")))
                cin.setdefault(arc.related, []).append(pts[PIN_CAP_POINT])
            for p in inputs:
                if p not in cin:
                    raise RuntimeError(f"{cell}: input {p} has no arc, so no capacitance")
                r = max(x["cin_rise"] for x in cin[p])
                f = max(x["cin_fall"] for x in cin[p])
                d["pins"][p] = dict(rise_capacitance=r, fall_capacitance=f)
            data[(cell, corner)] = d
    return data


def write(data: dict, out_dir: Path) -> list[Path]:
    paths = []
    for (cell, corner), d in sorted(data.items()):
        p = out_dir / corner / f"{cell}.json"
        write_atomic(p, json.dumps(d, indent=1, sort_keys=True) + "\n")
        paths.append(p)
    return paths


def load(out_dir: Path, corner: str, cells: list[str]) -> list[dict]:
    return [json.loads((out_dir / corner / f"{c}.json").read_text()) for c in cells]


def seq_kinds() -> set[str]:
    from . import seq_supported
    return seq_supported()


def library_cells() -> list[str]:
    """Every registered cell that has metadata, a CDL, and a kind this characterizer handles."""
    from ..cells import CELLS
    from ..cells.meta import META
    from . import seq_supported
    ok = {"comb", "tie", "tap", "fill"} | seq_supported()
    return sorted(c for c in CELLS if c in META and META[c].kind in ok and (REPO / "cdl" / f"{c}.cdl").exists())


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corners", nargs="+", default=["typ", "slow"], choices=sorted(CORNERS))
    ap.add_argument("--gds", type=Path, default=REPO / "build" / "gds")
    ap.add_argument("--out", type=Path, default=REPO / "build" / "char")
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    os.environ["PDK"] = "ihp-sg13g2"
    cells = a.cells or library_cells()
    t = time.time()
    data = characterize(cells, a.corners, a.gds, a.out, a.jobs)
    write(data, a.out)
    print(f"characterized {len(cells)} cells x {len(a.corners)} corners in {time.time() - t:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
