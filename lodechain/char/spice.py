"""Small ngspice runner: write a deck with the kit's .spiceinit beside it, run `ngspice -b`, read results.

    from lodechain.char.spice import run, corner_header, CORNERS
    res = run(deck_text, Path("build/char/x"), "tb")       # dict: name -> float
    # results are read from lines `name = value` that ngspice prints for .meas (batch) and for
    # `meas`/`print` in a .control block, and from lines `RESULT name value` that a deck echoes itself.

CORNERS maps 'typ'/'slow'/'fast' to (model section, supply V, temperature C); corner_header(corner)
gives the `.lib`/`.temp`/`.option` lines for a deck (LV and HV model libraries).
"""
from __future__ import annotations

import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from ..jobs import run_folder, run_tool
from ..rules import kit_file


@dataclass(frozen=True)
class Corner:
    name: str        # Liberty file corner tag, e.g. typ_1p20V_25C
    section: str     # section of cornerMOSlv.lib / cornerMOShv.lib
    vdd: float
    temp: float


CORNERS = {
    "typ": Corner("typ_1p20V_25C", "mos_tt", 1.20, 25.0),
    "slow": Corner("slow_1p08V_125C", "mos_ss", 1.08, 125.0),
    "fast": Corner("fast_1p32V_m40C", "mos_ff", 1.32, -40.0),
}


# ngspice 45 here is built with OpenMP. OMP_NUM_THREADS=1 alone still leaves a second (libgomp) thread that
# spins on futexes; `set num_threads=1` in the .spiceinit removes it (one thread, same results, 12-28 % less CPU:
# kit-notes 10). Passive waiting stays for any OpenMP region that starts anyway.
OMP_ENV = {"OMP_NUM_THREADS": "1", "OMP_WAIT_POLICY": "PASSIVE"}
ONE_THREAD = "set num_threads=1\n"


class SpiceError(RuntimeError):
    pass


def corner_header(corner: str | Corner, hv: bool = False) -> str:
    c = CORNERS[corner] if isinstance(corner, str) else corner
    s = f".lib cornerMOSlv.lib {c.section}\n"
    if hv:
        s += f".lib cornerMOShv.lib {c.section}\n"
    s += f".temp {c.temp:g}\n.option tnom=27\n"  # tnom: kit models are extracted at 27 C; .temp sets the device T
    return s


def spiceinit_text() -> str:
    """The kit's ngspice .spiceinit (it reads $PDK_ROOT and $PDK) with one simulation thread."""
    return ONE_THREAD + kit_file("libs.tech/ngspice/.spiceinit").read_text()


def write_spiceinit(folder: Path) -> Path:
    dst = Path(folder) / ".spiceinit"
    dst.write_text(spiceinit_text())
    return dst


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEAS = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({_NUM})(?:\s|$)")
_RES = re.compile(rf"^RESULT\s+(\S+)\s+({_NUM}|nan|NaN|-?inf)\s*$")


def parse(text: str) -> dict[str, float]:
    """Results from ngspice output: `RESULT name value` lines and `name = value` measure lines.
    A measurement that failed prints `name = failed` or is absent; it is simply not in the dict."""
    out: dict[str, float] = {}
    for line in text.splitlines():
        m = _RES.match(line) or _MEAS.match(line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def run(deck: str, run_dir: Path, name: str = "tb") -> dict[str, float]:
    """Run the deck with ngspice -b in a new folder of its own under run_dir (run_dir/name.XXXXXXXX: deck,
    .spiceinit, log), return parse(stdout). The folder is removed after a clean run (kept with
    LODE_KEEP_RUNS=1) and kept on failure. Raises SpiceError if ngspice exits non-zero or prints a fatal error."""
    d = run_folder(run_dir, name)
    write_spiceinit(d)
    (d / f"{name}.spice").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", **OMP_ENV)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    p = run_tool(["ngspice", "-b", f"{name}.spice"], cwd=d, capture_output=True, text=True, env=env, check=False)
    text = p.stdout + "\n" + p.stderr
    (d / f"{name}.log").write_text(text)
    bad = [l for l in text.splitlines()
           if re.search(r"(?i)\berror\b", l) and "no error" not in l.lower()]
    if p.returncode != 0 or any("fatal" in l.lower() or "could not find" in l.lower() for l in bad):
        raise SpiceError(f"ngspice failed ({p.returncode}) on {d / name}.spice; see {name}.log:\n"
                         + "\n".join(bad[:10]))
    if not os.environ.get("LODE_KEEP_RUNS"):
        shutil.rmtree(d, ignore_errors=True)
    return parse(p.stdout)
