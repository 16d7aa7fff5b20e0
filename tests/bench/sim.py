"""ngspice for the independent bench: decks run in a folder of their own with one thread; results come back
as the operating point and the transient waveforms (ASCII rawfile, 15 digits), measured in Python (wave.py).

    res = run(deck, parent_dir, "mux2_typ")     # deck from deck_head() + body + control(...)
    res.op["vdd_3#branch"], res.t, res.wave["v(y_3)"]
    res.runs["7"] -> (t, wave) of a deck that writes several transients (`write wave_7.raw ...` each)
"""
from __future__ import annotations

import os
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lodechain.jobs import run_folder, run_tool
from lodechain.rules import kit_file


@dataclass(frozen=True)
class Corner:
    """A corner as the spec states it (docs/characterization.md, docs/level_shifters.md): model section,
    core supply, 3.3 V supply of the level shifters, temperature. Checked against each Liberty header."""
    section: str
    vdd: float
    vddh: float
    temp: float


CORNERS = {"typ": Corner("mos_tt", 1.20, 3.30, 25.0), "slow": Corner("mos_ss", 1.08, 3.00, 125.0)}


class BenchError(RuntimeError):
    pass


def deck_head(corner: str, title: str, hv: bool = False) -> str:
    c = CORNERS[corner]
    s = f"* independent bench: {title} ({corner})\n.lib cornerMOSlv.lib {c.section}\n"
    if hv:
        s += f".lib cornerMOShv.lib {c.section}\n"
    return s + f".temp {c.temp:g}\n.option tnom=27\n"


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Ports of `.SUBCKT cell` (continuation lines followed)."""
    text = Path(netlist).read_text()
    m = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+((?:.*)(?:\n\+.*)*)", text)
    if not m:
        raise BenchError(f".SUBCKT {cell} not in {netlist}")
    return [p for p in m.group(1).replace("\n+", " ").split() if "=" not in p]


@dataclass
class Result:
    op: dict = field(default_factory=dict)     # lower-case name -> value, from `print` after `op`
    t: np.ndarray | None = None
    wave: dict = field(default_factory=dict)   # lower-case vector name -> array over t
    runs: dict = field(default_factory=dict)   # k -> (t, wave) of each wave_<k>.raw the deck wrote


def control(op_vectors: list[str] = (), tran: tuple[float, float, float] | None = None,
            saves: list[str] = ()) -> str:
    """The .control block: an operating point whose vectors are printed, and/or a transient (step, stop,
    max step) whose saved vectors are written as an ASCII rawfile."""
    L = [".control", "set noaskquit"]
    if op_vectors:
        L.append("op")
        L += [f"echo OP {v} $&{v}" for v in op_vectors]
        L.append("destroy all")
    if tran:
        step, stop, tmax = tran
        L += ["save " + " ".join(saves), f"tran {step:.4g} {stop:.6g} 0 {tmax:.4g}", "set filetype=ascii",
              "write wave.raw " + " ".join(saves)]
    L += [".endc", ".end", ""]
    return "\n".join(L)


def _read_ascii_raw(path: Path) -> tuple[np.ndarray, dict]:
    lines = path.read_text().splitlines()
    nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    i = lines.index("Variables:") + 1
    names = [lines[i + k].split()[1].lower() for k in range(nvar)]
    vals = " ".join(lines[lines.index("Values:") + 1:]).split()
    # each point: index, then nvar values
    a = np.array(vals, dtype=float).reshape(-1, nvar + 1)[:, 1:]
    return a[:, 0], {n: a[:, k] for k, n in enumerate(names)}


def run(deck: str, parent: Path, name: str) -> Result:
    """Run `deck` with ngspice -b in a new folder parent/name.XXXXXXXX (removed after a clean run unless
    LODE_KEEP_RUNS is set)."""
    d = run_folder(parent, name)
    (d / ".spiceinit").write_text("set num_threads=1\n" + kit_file("libs.tech/ngspice/.spiceinit").read_text())
    (d / f"{name}.spice").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    p = run_tool(["ngspice", "-b", f"{name}.spice"], cwd=d, capture_output=True, text=True, env=env, check=False)
    log = p.stdout + "\n" + p.stderr
    (d / f"{name}.log").write_text(log)
    fatal = [l for l in log.splitlines() if re.search(r"(?i)\b(error|fatal|could not find)\b", l)
             and "no error" not in l.lower()]
    if p.returncode != 0 or fatal:
        raise BenchError(f"ngspice failed ({p.returncode}) on {d / name}.spice:\n" + "\n".join(fatal[:10]))
    res = Result()
    for l in log.splitlines():
        m = re.match(r"^OP\s+(\S+)\s+(\S+)\s*$", l)
        if m:
            res.op[m.group(1).lower()] = float(m.group(2))
    if (d / "wave.raw").exists():
        res.t, res.wave = _read_ascii_raw(d / "wave.raw")
    for f in d.glob("wave_*.raw"):
        res.runs[f.stem[len("wave_"):]] = _read_ascii_raw(f)
    if not os.environ.get("LODE_KEEP_RUNS"):
        shutil.rmtree(d, ignore_errors=True)
    return res
