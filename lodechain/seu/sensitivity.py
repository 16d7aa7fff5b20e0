"""Why some cases differ from the paper's Tables 1-3: the same strike on the same netlist with a small
capacitor added from one storage node to VSS (tt, paper pulse, 45 fC).

The disagreements are races between the recovery of the struck nodes (driven back by their split
inverters once the pulse ends) and a neighbour that the wrong struck value drives through a two-device
stack. Loading the node that wins the race in our layout shows whether that race decides the class:
if the class moves to the paper's one, it does. Netlist copies are written under the output folder at
run time; nothing here changes a cell.
"""
from __future__ import annotations

import re
from pathlib import Path

from .sweep import Q_PAPER, Case, Result, cached_sweep

LOADS_FF = (0, 1, 2, 4, 8)

# (cell, stored, struck nodes, loaded node): one chain of experiments each
EXPERIMENTS = [
    ("lode_lcdnut", 1, ("I4", "I6"), "I5"),
    ("lode_lcdnut", 0, ("I4", "I6"), "I4"),
    ("lode_lcdnut", 0, ("I3", "I8"), "I8"),
    ("lode_lctnut", 0, ("I4", "I6"), "I4"),
    ("lode_lctnut", 0, ("I3", "I8"), "I8"),
    ("lode_lctnut", 0, ("I1", "I4", "I6"), "I6"),
    ("lode_lctnut", 1, ("I1", "I4", "I6"), "I3"),
    # rows that agree at tt/paper but differ with the slow pulse or at ss: how near is the race?
    ("lode_lctnut", 1, ("I4", "I6"), "I4"),
    ("lode_lctnut", 1, ("I1", "I2", "I4"), "I2"),
]


def loaded(src: Path, node: str, ff: float, out: Path) -> Path:
    """Copy of netlist `src` with `Cextra node VSS ff` added before the first .ENDS."""
    text = Path(src).read_text()
    new, n = re.subn(r"(?im)^\.ends\b", f"Cextra {node} VSS {ff:g}f\n.ends", text, count=1)
    if n != 1:
        raise ValueError(f"{src}: no .ENDS")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(new)
    return out


def run(nets: dict, out_dir: Path, tag, jobs: int) -> tuple[list[dict], list[Path]]:
    """Rows {cell, stored, nodes, load_node, load_fF, class, flipped, undetermined}; and the CSVs used."""
    rows, csvs = [], []
    for ff in LOADS_FF:
        for cell in sorted({e[0] for e in EXPERIMENTS}):
            exps = [e for e in EXPERIMENTS if e[0] == cell]
            for node in sorted({e[3] for e in exps}):
                src = Path(nets[cell])
                p = src if ff == 0 else loaded(src, node, ff, Path(out_dir) / f"{cell}_{node}_{ff:g}fF.spice")
                cases = [Case(cell, "tt", v, ns, "paper", Q_PAPER) for c, v, ns, nd in exps if nd == node]
                csv = Path(out_dir) / f"cases_{cell}_{node}_{ff:g}fF_{tag(p)}.csv"
                csvs.append(csv)
                for r in cached_sweep(csv, p, cell, cases, jobs=jobs):
                    rows.append(_row(r, node, ff))
    return rows, csvs


def _row(r: Result, node: str, ff: float) -> dict:
    return {"cell": r.case.cell, "stored": r.case.value, "nodes": " ".join(r.case.nodes), "load_node": node,
            "load_fF": ff, "class": r.cls, "flipped": " ".join(r.flipped), "undetermined": " ".join(r.undetermined)}
