"""Run the kit's run_drc.py / run_lvs.py and read their outcome."""
from __future__ import annotations

import os
import shutil
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from ..jobs import run_folder, run_tool, usable_cores
from ..rules import KitError, kit_file

DRC = "libs.tech/klayout/tech/drc/run_drc.py"
LVS = "libs.tech/klayout/tech/lvs/run_lvs.py"


def kit_python() -> str:
    """The Python that has klayout for the kit's runners ($PYTHON_EXE, else this one)."""
    exe = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not exe or not (os.access(exe, os.X_OK) or shutil.which(exe)):
        raise KitError(f"no Python for the kit's runners: {exe!r} (set PYTHON_EXE to a Python with klayout)")
    return exe


def count_lyrdb(paths) -> Counter:
    """Violations per rule from KLayout report databases."""
    n: Counter = Counter()
    for p in paths:
        for item in ET.parse(p).getroot().iter("item"):
            cat = item.findtext("category") or "?"
            n[cat.strip("'")] += 1
    return n


@dataclass
class DrcResult:
    errors: Counter
    run_dir: Path
    items: list  # (rule, value text)

    @property
    def clean(self) -> bool:
        return sum(self.errors.values()) == 0


def drc_items(paths) -> list[tuple[str, str]]:
    out = []
    for p in paths:
        for item in ET.parse(p).getroot().iter("item"):
            out.append(((item.findtext("category") or "?").strip("'"), item.findtext("values/value") or ""))
    return out


def complete_dbs(run_dir: Path) -> list[Path]:
    """The merged report of a finished run. The kit merges the main and sg13g2_maximal reports into *_full.lyrdb
    only when both decks finished; a run without it is incomplete (a deck crashed or was stopped) and its
    remaining report must not be read as clean."""
    full = sorted(Path(run_dir).glob("*_full.lyrdb"))
    if not full:
        found = sorted(p.name for p in Path(run_dir).glob("*.lyrdb"))
        raise RuntimeError(f"kit DRC in {run_dir} did not finish both decks (main + sg13g2_maximal): "
                           f"no *_full.lyrdb, only {found}; see {run_dir}/run.log")
    return full


def run_drc(gds: Path, run_dir: Path, topcell: str | None = None, extra: list[str] = ()) -> DrcResult:
    """Kit DRC, default rule set with the extra rules, no density, decks one after another (--mp=1) on as many
    KLayout threads as this process has CPUs. Errors counted from the merged report. The run writes into a new
    folder of its own, run_dir.XXXXXXXX (DrcResult.run_dir)."""
    run_dir = run_folder(Path(run_dir).parent, Path(run_dir).name)
    cmd = [kit_python(), str(kit_file(DRC)), f"--path={gds}", "--no_density", f"--run_dir={run_dir}",
           "--mp=1", f"--density_thr={usable_cores()}", *extra]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    log = run_dir / "run.log"
    with open(log, "w") as f:
        run_tool(cmd, stdout=f, stderr=subprocess.STDOUT, check=False)
    use = complete_dbs(run_dir)
    return DrcResult(count_lyrdb(use), run_dir, drc_items(use))


@dataclass
class LvsResult:
    match: bool
    run_dir: Path
    log: str


def run_lvs(gds: Path, cdl: Path, run_dir: Path, topcell: str | None = None, deep: bool = False) -> LvsResult:
    """Kit LVS. Its exit code is 0 even on a mismatch, so the outcome is read from the log. The run writes into
    a new folder of its own, run_dir.XXXXXXXX (LvsResult.run_dir)."""
    run_dir = run_folder(Path(run_dir).parent, Path(run_dir).name)
    cmd = [kit_python(), str(kit_file(LVS)), f"--layout={gds}", f"--netlist={cdl}", f"--run_dir={run_dir}"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    if deep:
        cmd.append("--run_mode=deep")
    p = run_tool(cmd, capture_output=True, text=True, check=False)
    text = p.stdout + p.stderr
    (run_dir / "run.log").write_text(text)
    if "Comparison mode: PASS (netlists match)" in text or "Congratulations! Netlists match" in text:
        return LvsResult(True, run_dir, text)
    if "FAIL (netlists do not match)" in text or "Netlists don't match" in text:
        return LvsResult(False, run_dir, text)
    raise RuntimeError(f"kit LVS gave no outcome for {gds} against {cdl}; see {run_dir}/run.log")
