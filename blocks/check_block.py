"""Checks of the routed Lode-Chain block (issue 3). Each check is a function that takes the files it
judges, so the tests can hand it a damaged copy.

python blocks/check_block.py --results DIR --logs DIR --out DIR --typ-lib LIB --slow-lib LIB
writes OUT/report.json and OUT/report.md; exit code 1 when any check fails.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
import time
from collections import Counter
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from lodechain.cells import CELLS                   # noqa: E402
from lodechain.checks.kit import run_drc, run_lvs   # noqa: E402
from lodechain.jobs import run_tool                 # noqa: E402

TOP = "lode_block"
OUR_PREFIX = "lode_"


class CheckError(RuntimeError):
    pass


# ---- flow logs ----------------------------------------------------------------------------------

def step_times(logs: Path) -> dict[str, float]:
    """Wall time of each ORFS step, from the 'Elapsed time: [h:]m:s' line of its log."""
    out = {}
    for log in sorted(Path(logs).glob("*.log")):
        m = re.findall(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec", log.read_text(errors="replace"))
        if m:
            out[log.stem] = round(sum(int(h or 0) * 3600 + int(mi) * 60 + float(s) for h, mi, s in m), 2)
    return out


def drt_violations(route_log: Path) -> int:
    """Violations left by detailed routing: the last 'Number of violations = N' of the route log."""
    m = re.findall(r"Number of violations = (\d+)", Path(route_log).read_text(errors="replace"))
    if not m:
        raise CheckError(f"{route_log}: no 'Number of violations' line (detailed routing did not finish)")
    return int(m[-1])


# ---- cells of the routed block ------------------------------------------------------------------

def def_masters(def_file: Path) -> Counter:
    text = Path(def_file).read_text()
    comps = text[text.index("\nCOMPONENTS"):text.index("\nEND COMPONENTS")]
    return Counter(re.findall(r"^\s*-\s+\S+\s+(\S+)", comps, re.M))


def cell_usage_errors(masters: Counter, library=CELLS) -> list[str]:
    errs = []
    foreign = sorted(m for m in masters if not m.startswith(OUR_PREFIX) or m not in library)
    if foreign:
        errs.append(f"cells that are not ours in the block: {foreign}")
    unused = sorted(set(library) - set(masters))
    if unused:
        errs.append(f"cells of the library not in the routed block: {unused}")
    return errs


def track_errors(def_file: Path, site_w: float = 0.48, pitch_y: float = 0.42) -> list[str]:
    """Tracks must sit on the cells' pins: vertical tracks (X) at site centres, horizontal tracks (Y)
    half a pitch off every row edge, for every routing layer and every row."""
    text = Path(def_file).read_text()
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    rows = [(int(x), int(y)) for x, y in re.findall(r"^ROW \S+ \S+ (-?\d+) (-?\d+) ", text, re.M)]
    sw, py = round(site_w * dbu), round(pitch_y * dbu)
    errs = []
    tracks = re.findall(r"^TRACKS ([XY]) (-?\d+) DO \d+ STEP (\d+) LAYER (\S+)", text, re.M)
    if not tracks or not rows:
        return ["no TRACKS or no ROW in the DEF"]
    for axis, start, step, lay in tracks:
        start, step = int(start), int(step)
        want = (sw, sw // 2) if axis == "X" else (py, py // 2)
        if step != want[0]:
            errs.append(f"{lay} {axis} tracks: pitch {step / dbu} um, the cells need {want[0] / dbu}")
            continue
        for x, y in rows:
            o = x if axis == "X" else y
            if (start - o - want[1]) % step:
                errs.append(f"{lay} {axis} tracks at {start / dbu} um miss the pins of the row at {o / dbu} um")
                break
    return errs


def die_and_utilization(def_file: Path, lef_file: Path) -> dict:
    """Die and core size, and utilization = placed area of the standard cells (no fills, no taps)
    over the core (rows) area, from the DEF and the LEF sizes."""
    text = Path(def_file).read_text()
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    x0, y0, x1, y1 = map(int, re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text).groups())
    from lodechain.views.lef import parse_lef
    lef = parse_lef(Path(lef_file).read_text())
    rows = re.findall(r"^ROW \S+ \S+ (\d+) (\d+) \S+ DO (\d+) BY (\d+) STEP (\d+) (\d+)", text, re.M)
    core = 0.0
    site_h = lef[""]["sites"]
    h = next(iter(site_h.values()))[1]
    for _, _, nx, ny, sx, _ in rows:
        core += int(nx) * int(sx) / dbu * h * int(ny)
    masters = def_masters(def_file)
    from lodechain.cells.physical import CELLS as PHYSICAL     # taps and fills: not counted as cell area
    std = sum(n * lef[m]["size"][0] * lef[m]["size"][1] for m, n in masters.items()
              if m in lef and m not in PHYSICAL)
    return {"die_um": [round((x1 - x0) / dbu, 3), round((y1 - y0) / dbu, 3)],
            "core_area_um2": round(core, 2), "rows": len(rows), "cell_area_um2": round(std, 2),
            "utilization": round(std / core, 4) if core else None,
            "instances": sum(masters.values()), "masters": dict(sorted(masters.items()))}


# ---- static timing --------------------------------------------------------------------------------

STA_TCL = """\
{read_libs}
read_verilog {verilog}
link_design {top}
read_sdc {sdc}
read_spef {spef}
puts "LODE_SETUP_SLACK [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "LODE_HOLD_SLACK [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "LODE_SETUP_SLACK_S [sta::worst_slack_cmd max]"
puts "LODE_HOLD_SLACK_S [sta::worst_slack_cmd min]"
puts "LODE_TNS [sta::format_time [sta::total_negative_slack_cmd max] 4]"
report_checks -path_delay max -fields {{slew cap}} -digits 4
report_checks -path_delay min -digits 4
check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -no_output_delay -loops -multiple_clock
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "LODE_DONE"
"""


def run_sta(libs, verilog: Path, sdc: Path, spef: Path, out_dir: Path, corner: str) -> dict:
    """OpenSTA on the routed netlist with the extracted parasitics at one corner. Any warning or error
    (unconstrained endpoint, missing arc, unannotated net, unlinked cell, slew/cap violation) fails."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    tcl = out_dir / f"sta_{corner}.tcl"
    libs = [libs] if isinstance(libs, (str, Path)) else list(libs)
    tcl.write_text(STA_TCL.format(read_libs="\n".join(f"read_liberty {l}" for l in libs), verilog=verilog, top=TOP, sdc=sdc, spef=spef))
    t0 = time.time()
    p = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    text = p.stdout + p.stderr
    (out_dir / f"sta_{corner}.log").write_text(text)
    return {**read_sta_log(text, corner, out_dir / f"sta_{corner}.log"), "seconds": round(time.time() - t0, 2)}


def read_sta_log(text: str, corner: str, log: Path | str = "-") -> dict:
    """The outcome of one STA_TCL run from its output text: worst setup and hold slack and TNS (ns) and the
    problem lines. The slacks are OpenSTA's own values in seconds (LODE_*_SLACK_S) scaled to ns, not the 4-digit
    report (LODE_*_SLACK, which prints a slack of -0.04 ps as -0.0000)."""
    if "LODE_DONE" not in text:
        raise CheckError(f"OpenSTA ({corner}) did not finish; see {log}")

    def val(k):
        m = re.search(rf"^{k} (\S+)$", text, re.M)
        if not m:
            raise CheckError(f"OpenSTA ({corner}): no {k} line; see {log}")
        return float(m.group(1))
    problems = [l.strip() for l in text.splitlines()
                if re.search(r"\b(warning|error)\b", l, re.I) or re.search(r"unconstrained|violat", l, re.I)]
    return {"corner": corner, "setup_slack_ns": val("LODE_SETUP_SLACK_S") * 1e9,
            "hold_slack_ns": val("LODE_HOLD_SLACK_S") * 1e9, "tns_ns": val("LODE_TNS"), "problems": problems,
            "log": str(log)}


SLACK_MIN_NS = 0.0     # the timing gate: worst setup and worst hold slack at every corner must be >= 0


def slack_errors(s: dict) -> list[str]:
    """The slack gate on one corner's read_sta_log result: a negative worst setup or hold slack fails."""
    return [f"OpenSTA {s['corner']}: negative {kind} slack {s[f'{kind}_slack_ns'] * 1e3:.4f} ps"
            for kind in ("setup", "hold") if s[f"{kind}_slack_ns"] < SLACK_MIN_NS]


def sta_errors(s: dict) -> list[str]:
    """Everything one corner's STA fails on: warning / error / unconstrained / violated lines, then the slacks."""
    out = [f"OpenSTA {s['corner']}: {len(s['problems'])} warnings: {s['problems'][:5]}"] if s["problems"] else []
    return out + slack_errors(s)


# ---- LVS netlist ---------------------------------------------------------------------------------

def write_block_cdl(odb: Path, out_dir: Path, cdl_dir: Path = REPO / "cdl") -> Path:
    """write_cdl -include_fillers of the routed block, then our hand CDL of every cell it uses."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    masters = out_dir / "masters.cdl"
    masters.write_text("".join((cdl_dir / f"{c}.cdl").read_text() + "\n" for c in sorted(CELLS)))
    block = out_dir / f"{TOP}_cells.cdl"
    tcl = out_dir / "write_cdl.tcl"
    tcl.write_text(f"read_db {odb}\nwrite_cdl -include_fillers -masters {masters} {block}\n")
    p = run_tool(["openroad", "-exit", "-no_init", "-no_splash", str(tcl)], capture_output=True, text=True)
    if not block.exists():
        raise CheckError(f"write_cdl failed: {p.stdout[-2000:]}{p.stderr[-2000:]}")
    full = out_dir / f"{TOP}.cdl"
    full.write_text(block.read_text() + "\n" + masters.read_text())
    return full


def lvs_mismatches(lvsdb: Path, limit: int = 20) -> list[str]:
    """Mismatching nets, devices and subcircuits of a KLayout LVS database (for the report)."""
    import klayout.db as kdb
    l = kdb.LayoutVsSchematic()
    l.read(str(lvsdb))
    x, out = l.xref(), []
    name = lambda o: o.expanded_name() if o is not None else "-"
    for cp in x.each_circuit_pair():
        if str(cp.status()) == "Match":
            continue
        for kind, it in (("net", x.each_net_pair(cp)), ("device", x.each_device_pair(cp)),
                         ("subcircuit", x.each_subcircuit_pair(cp))):
            for pr in it:
                if str(pr.status()) != "Match":
                    out.append(f"{kind} {name(pr.first())} / {name(pr.second())}: {pr.status()}")
    return out[:limit]


# ---- all checks ----------------------------------------------------------------------------------

def check(results: Path, logs: Path, out: Path, typ_lib, slow_lib, lef: Path) -> dict:
    """typ_lib, slow_lib: the Liberty file(s) of each corner."""
    out.mkdir(parents=True, exist_ok=True)
    rep: dict = {"results": str(results)}
    fails: list[str] = []
    rep["flow_seconds"] = step_times(logs)
    rep["drt_violations"] = drt_violations(Path(logs) / "5_2_route.log")
    if rep["drt_violations"]:
        fails.append(f"detailed routing left {rep['drt_violations']} violations")
    d = results / "6_final.def"
    rep["size"] = die_and_utilization(d, lef)
    fails += cell_usage_errors(def_masters(d))
    fails += track_errors(d)
    rep["sta"] = {}
    for corner, lib in (("typ", typ_lib), ("slow", slow_lib)):
        s = run_sta(lib, results / "6_final.v", results / "6_final.sdc", results / "6_final.spef", out, corner)
        rep["sta"][corner] = s
        fails += sta_errors(s)
    t0 = time.time()
    drc = run_drc(results / "6_final.gds", out / "drc", topcell=TOP)
    rep["drc"] = {"errors": dict(drc.errors), "clean": drc.clean, "seconds": round(time.time() - t0, 1),
                  "command": f"{sys.executable} $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py "
                             f"--path={results / '6_final.gds'} --no_density --topcell={TOP} --run_dir={drc.run_dir}"}
    if not drc.clean:
        fails.append(f"kit DRC: {dict(drc.errors)}")
    t0 = time.time()
    cdl = write_block_cdl(results / "6_final.odb", out / "lvs_netlist")
    lvs = run_lvs(results / "6_final.gds", cdl, out / "lvs", topcell=TOP, deep=True)
    rep["lvs"] = {"match": lvs.match, "seconds": round(time.time() - t0, 1),
                  "command": f"run_lvs.py --layout={results / '6_final.gds'} --netlist={cdl} --run_mode=deep "
                             f"--topcell={TOP} --run_dir={lvs.run_dir}"}
    if not lvs.match:
        dbs = sorted(lvs.run_dir.glob("*.lvsdb"))
        rep["lvs"]["mismatches"] = lvs_mismatches(dbs[0]) if dbs else []
        fails.append(f"kit LVS: netlists do not match: {rep['lvs']['mismatches'][:5]}")
    rep["fails"] = fails
    (out / "report.json").write_text(json.dumps(rep, indent=1))
    (out / "report.md").write_text(markdown(rep))
    return rep


def markdown(rep: dict) -> str:
    s = rep["size"]
    lines = ["# Lode-Chain block: measured", "",
             f"- die {s['die_um'][0]} x {s['die_um'][1]} um, {s['rows']} rows, core {s['core_area_um2']} um2",
             f"- {s['instances']} instances; standard-cell area {s['cell_area_um2']} um2, "
             f"utilization {100 * s['utilization']:.1f} % (fills and taps not counted)",
             f"- detailed routing violations: {rep['drt_violations']}"]
    for c, v in rep["sta"].items():
        lines.append(f"- OpenSTA {c}: worst setup slack {v['setup_slack_ns']:.4f} ns, hold {v['hold_slack_ns']:.4f} ns, "
                     f"warnings {len(v['problems'])}")
    lines += [f"- kit DRC (--no_density): {'clean' if rep['drc']['clean'] else rep['drc']['errors']} "
              f"({rep['drc']['seconds']} s)",
              f"- kit LVS (deep): {'match' if rep['lvs']['match'] else 'MISMATCH'} ({rep['lvs']['seconds']} s)",
              "", "| step | s |", "|---|---|"]
    lines += [f"| {k} | {v} |" for k, v in rep["flow_seconds"].items()]
    lines += ["", "fails: " + ("none" if not rep["fails"] else "; ".join(rep["fails"]))]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--results", type=Path, required=True)
    ap.add_argument("--logs", type=Path, required=True)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--typ-lib", type=Path, nargs="+", required=True)
    ap.add_argument("--slow-lib", type=Path, nargs="+", required=True)
    ap.add_argument("--lef", type=Path, default=REPO / "views" / "lef" / "lode.lef")
    a = ap.parse_args(argv)
    os.environ.setdefault("PDK", "ihp-sg13g2")
    rep = check(a.results, a.logs, a.out, a.typ_lib, a.slow_lib, a.lef)
    print((a.out / "report.md").read_text())
    return 1 if rep["fails"] else 0


if __name__ == "__main__":
    sys.exit(main())
