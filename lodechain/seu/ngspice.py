"""Run ngspice decks with the kit models (kit-notes 6) and read `.meas` results from the log."""
from __future__ import annotations

import os
import re
import shutil
import tempfile
from pathlib import Path

from ..char.spice import OMP_ENV, write_spiceinit
from ..jobs import run_tool

CORNERS = ("tt", "ss", "ff", "sf", "fs")


class SimError(Exception):
    pass


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def model_lines(corner: str) -> str:
    if corner not in CORNERS:
        raise SimError(f"unknown corner {corner}")
    return f".lib cornerMOSlv.lib mos_{corner}\n"


_MEAS = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.I)


def run(deck: str, workdir: Path | None = None, keep: bool = False,
        fetch: tuple[str, ...] = (), fetched: dict | None = None) -> dict[str, float]:
    """Run `deck` in batch mode; return {meas name (lower case): value}. A failed .meas raises.
    Files named in `fetch` (written by the deck, e.g. wrdata) are read into `fetched`."""
    # one simulation thread (the .spiceinit and OMP_ENV of lodechain/char/spice.py): ngspice's spinning
    # OpenMP threads made a case 2.2x slower with two sweep jobs on two cores
    env = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK="ihp-sg13g2", **OMP_ENV)
    tmp = Path(tempfile.mkdtemp(prefix="ngs_", dir=workdir))
    try:
        write_spiceinit(tmp)
        (tmp / "deck.sp").write_text(deck)
        p = run_tool(["ngspice", "-b", "deck.sp"], cwd=tmp, env=env, capture_output=True, text=True)
        log = p.stdout + p.stderr
        (tmp / "ngspice.log").write_text(log)
        if p.returncode != 0:
            raise SimError(f"ngspice rc={p.returncode} in {tmp}:\n{log[-3000:]}")
        failed = re.findall(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*failed", log, re.I | re.M)
        failed += re.findall(r"^\s*\.meas\S*\s+\S+\s+(\S+).*failed!", log, re.I | re.M)
        if failed:
            raise SimError(f"measurements failed in {tmp}: {failed[:10]}")
        for f in fetch:
            if fetched is not None:
                fetched[f] = (tmp / f).read_text()
        out: dict[str, float] = {}
        for ln in log.splitlines():
            m = _MEAS.match(ln)
            if m and m.group(1).lower() != "stack":
                out[m.group(1).lower()] = float(m.group(2))
        return out
    except Exception:
        keep = True          # leave the deck and log for inspection
        raise
    finally:
        if not keep:
            shutil.rmtree(tmp, ignore_errors=True)
