"""One command for the whole upset sweep (issue 6).

    PYTHONPATH=. .venv/bin/python -m lodechain.seu --source pex      # extracted cells (the headline run)
    PYTHONPATH=. .venv/bin/python -m lodechain.seu --source cdl      # hand CDL
options: --out DIR (default build/seu/<source>), --jobs N (default nproc), --quick (tt, paper pulse only),
         --report PATH (default reports/seu_summary.md; '-' for none).
Stages: main sweep + spacing, damaged copy + pairings, critical charges, charge dependence, sensitivity of
the cases that differ from the paper (sensitivity.py), figures;
the report is rewritten after each. Case results are cached under --out per netlist digest, with the
compute time that filled each cache (the report's wall times are those, not the re-run's).

--source pex builds the latch GDS (lodechain.build), runs lodechain.extract.extract (kit LVS
against the hand CDL, then kpex 2.5D RC) and sweeps the extracted netlists; node spacing comes from
the kit LVS database of the same run. Full CSVs, waveform pictures and logs stay under --out.
"""
from __future__ import annotations

import argparse
import csv
import json
import os
import subprocess
import sys
import time
from pathlib import Path

from ..jobs import usable_cores

from . import report, variants
from .qcrit import qcrit_table
from .sweep import LATCH_NODES, PULSES, Q_PAPER, Case, add_wall, cached_sweep, enumerate_cases, wall_of, waveform

REPO = Path(__file__).resolve().parents[2]
LATCHES = ("lode_lcdnut", "lode_lctnut")
CHARGE_FACTORS = (1 / 3, 4)   # 15 and 180 fC beside the paper's 45 fC


def netlists(source: str, out: Path) -> tuple[dict[str, Path], dict[str, Path]]:
    """cell -> netlist path, and cell -> kit LVS database (pex only)."""
    cells = LATCHES + ("lode_dlatch_ref",)
    if source == "cdl":
        return {c: REPO / "cdl" / f"{c}.cdl" for c in cells}, {}
    gds_dir = out / "gds"
    env = dict(os.environ, PDK="ihp-sg13g2", PYTHONPATH=str(REPO))
    subprocess.run([sys.executable, "-m", "lodechain.build", str(gds_dir), *cells], cwd=REPO, env=env, check=True)
    from concurrent.futures import ThreadPoolExecutor
    from ..extract import extract, lvsdb
    with ThreadPoolExecutor(max_workers=len(cells)) as ex:
        nets = dict(zip(cells, ex.map(lambda c: extract(gds_dir / f"{c}.gds", c, out / "pex"), cells)))
    return nets, {c: lvsdb(gds_dir / f"{c}.gds", c, out / "pex") for c in cells}


def tag(path) -> str:
    """Short digest of a netlist: the cached case CSVs are named by it, so a changed cell is re-swept."""
    import hashlib
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:10]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodechain.seu")
    ap.add_argument("--source", choices=("cdl", "pex"), default="pex")
    ap.add_argument("--out", type=Path)
    ap.add_argument("--jobs", type=int, default=usable_cores())
    ap.add_argument("--quick", action="store_true")
    ap.add_argument("--report", default=str(REPO / "reports" / "seu_summary.md"))
    a = ap.parse_args(argv)
    out = a.out or REPO / "build" / "seu" / a.source
    out.mkdir(parents=True, exist_ok=True)
    corners = ("tt",) if a.quick else ("tt", "ss")
    pulses = ("paper",) if a.quick else tuple(PULSES)
    wall = {}
    t0 = time.time()
    nets, lvsdb = netlists(a.source, out)
    wall["netlists"] = time.time() - t0
    main_res, chg_res, var_res, qrows, spacing, figs, sens = [], [], {}, [], {}, [], []

    def finish(stage: str) -> None:
        """Write meta.json and the report after every stage (a partial report says which stages ran)."""
        meta = {"source": a.source, "jobs": a.jobs, "corners": corners, "pulses": pulses, "done": stage,
                "netlists": {k: str(Path(v).relative_to(REPO)) if str(v).startswith(str(REPO)) else str(v)
                             for k, v in nets.items()},
                "wall_s": {k: round(v, 1) for k, v in wall.items()}, "figures": [str(f) for f in figs]}
        (out / "meta.json").write_text(json.dumps(meta, indent=1))
        if a.report != "-":
            report.write(Path(a.report), meta, main_res, chg_res, var_res, qrows, spacing, sens)
        print(stage, json.dumps(meta["wall_s"]), flush=True)

    # stage times are the compute times of the cached CSVs (summed over the runs that filled them)
    # 1. main sweep at the paper's charge
    csvs = []
    for c in LATCHES:
        cases = enumerate_cases(c, LATCH_NODES[c], corners=corners, pulses=pulses, charges=(Q_PAPER,))
        csvs.append(out / f"cases_main_{c}_{tag(nets[c])}.csv")
        main_res += cached_sweep(csvs[-1], nets[c], c, cases, jobs=a.jobs)
    wall["main"] = wall_of(*csvs)

    # 2. node spacing (layout needed)
    if lvsdb:
        from .spacing import spacing as sp
        for c in LATCHES:
            spacing[c] = sp(lvsdb[c], LATCH_NODES[c], c)
    finish("main")

    # 3. the damaged copy (the swept netlist itself with CE1's input I5 cut and tied to I1) and the LCTNUT
    #    pairings (hand CDL variants), triples, tt, paper pulse
    vdir = out / "variants"
    triples = enumerate_cases("lode_lctnut", LATCH_NODES["lode_lctnut"], corners=("tt",), sizes=(3,))
    p = variants.cut_gate(nets["lode_lctnut"], vdir / f"lode_lctnut_{a.source}_cut_ce1_i5.sp")
    csvs = [out / f"cases_damaged_cut_{tag(p)}.csv"]
    var_res[f"damaged ({a.source} netlist): CE1 input I5 cut (tied to I1)"] = cached_sweep(
        csvs[-1], p, "lode_lctnut", triples, jobs=a.jobs)
    for label, g in variants.PAIRINGS.items():
        p = variants.pairing(*g, vdir)
        csvs.append(out / f"cases_pairing_{'_'.join(g)}_{tag(p)}.csv")
        var_res[label] = cached_sweep(csvs[-1], p, "lode_lctnut", triples, jobs=a.jobs)
    wall["variants"] = wall_of(*csvs)
    finish("variants")

    # 4. critical charges (cached as a whole)
    targets = [(str(nets[c]), c, LATCH_NODES[c]) for c in LATCHES + ("lode_dlatch_ref",)]
    qcsv = out / f"qcrit_{'_'.join(tag(nets[c]) for c in LATCHES + ('lode_dlatch_ref',))}_{'_'.join(corners)}_{'_'.join(pulses)}.csv"
    if qcsv.exists():
        with open(qcsv) as fh:
            qrows = [{k: (None if v == "" else float(v) if k.endswith("_fC") else int(v) if k == "stored" else v)
                      for k, v in r.items()} for r in csv.DictReader(fh)]
    else:
        t = time.time()
        qrows = qcrit_table(targets, corners=corners, pulses=pulses, jobs=a.jobs)
        with open(qcsv, "w", newline="") as fh:
            wr = csv.DictWriter(fh, fieldnames=list(qrows[0]))
            wr.writeheader()
            wr.writerows(qrows)
        add_wall(qcsv, time.time() - t)
    wall["qcrit"] = wall_of(qcsv)
    finish("qcrit")

    # 5. charge dependence: tt, paper pulse, singles, pairs and triples at other charges
    qs = tuple(Q_PAPER * f for f in CHARGE_FACTORS if f != 1)
    csvs = []
    for c in LATCHES:
        cases = enumerate_cases(c, LATCH_NODES[c], corners=("tt",), pulses=("paper",), charges=qs)
        csvs.append(out / f"cases_charge_{c}_{tag(nets[c])}.csv")
        chg_res += cached_sweep(csvs[-1], nets[c], c, cases, jobs=a.jobs)
    wall["charge"] = wall_of(*csvs)
    finish("charge")

    # 6. sensitivity of the cases that differ from the paper: one storage node loaded with 1-8 fF
    from . import sensitivity
    sens, csvs = sensitivity.run(nets, out / "sensitivity", tag, a.jobs)
    wall["sensitivity"] = wall_of(*csvs)
    finish("sensitivity")

    # 7. pictures of key cases (run-time output only)
    t = time.time()
    key = [("lode_lcdnut", 1, ("I3", "I5", "Q")), ("lode_lcdnut", 0, ("I3", "I5", "Q")),
           ("lode_lctnut", 1, ("I3", "I5", "Q")), ("lode_lctnut", 0, ("I1", "I2", "I4")),
           ("lode_lctnut", 0, ("I4", "I6"))]
    for c, v, nodes in key:
        case = Case(c, "tt", v, nodes, "paper", Q_PAPER)
        figs.append(waveform(str(nets[c]), c, case, out / "figs" / f"{c}_{v}_{'_'.join(nodes)}.png"))
    wall["figures"] = time.time() - t
    wall["total"] = sum(v for k, v in wall.items() if k != "total")
    wall["this_run"] = time.time() - t0
    finish("all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
