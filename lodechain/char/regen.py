"""Regenerate the characterization and the views once for the tests (cached on disk by input hash).

    data_dir, libs, verilog = regenerate(gds_dir, out_dir)   # build/test/char/{typ,slow}/*.json, *.lib, lode.v

The cache key is the SHA-256 of every input: the cells' GDS and CDL bytes, the characterization and view
code (lodechain/char/*.py, lodechain/views/{liberty,verilog}.py, lodechain/cells/meta.py) and the cell list.
A changed input re-runs everything; the same inputs re-use the previous run (also across pytest runs).

    python -m lodechain.char.regen OUT    # the same, as a process (tests/conftest.py starts it in the background)
"""
from __future__ import annotations

import hashlib
import json
import time
from pathlib import Path

from ..jobs import locked, write_atomic
from ..extract import gds_content

REPO = Path(__file__).resolve().parents[2]
CORNERS = ("typ", "slow")
CODE = ["lodechain/extract.py", "lodechain/char/*.py", "lodechain/views/liberty.py", "lodechain/views/verilog.py", "lodechain/cells/meta.py"]


def _key(cells: list[str], gds_dir: Path) -> str:
    h = hashlib.sha256(json.dumps([cells, CORNERS]).encode())
    for c in cells:
        h.update(gds_content((gds_dir / f"{c}.gds").read_bytes()))
        h.update((REPO / "cdl" / f"{c}.cdl").read_bytes())
    for pat in CODE:
        for f in sorted(REPO.glob(pat)):
            h.update(f.name.encode() + f.read_bytes())
    return h.hexdigest()


_GDS_DONE: dict = {}


def library_gds(out_dir: Path) -> Path:
    """Write the GDS of every library cell (only those) into out_dir/gds, once per process; returns the folder."""
    from ..cells import generate
    from ..geometry import write_gds
    from .characterize import library_cells
    d = Path(out_dir) / "gds"
    if d not in _GDS_DONE:
        for c in library_cells():
            write_gds(d / f"{c}.gds", generate(c))
        _GDS_DONE[d] = True
    return d


def regenerate(gds_dir: Path, out_dir: Path, cells: list[str] | None = None, log=print):
    from ..views.liberty import lib_name, liberty
    from ..views.verilog import verilog
    from .characterize import characterize, library_cells, load, write
    cells = cells or library_cells()
    out_dir = Path(out_dir)
    stamp = out_dir / "regen.sha256"
    key = _key(cells, gds_dir)
    libs = {c: out_dir / f"{lib_name(c)}.lib" for c in CORNERS}
    vfile = out_dir / "lode.v"
    with locked(out_dir / ".regen.lock"):     # a second regeneration into out_dir waits, then hits the cache
        if not (stamp.exists() and stamp.read_text().strip() == key and all(p.exists() for p in libs.values())
                and vfile.exists()):
            t = time.time()
            write(characterize(cells, list(CORNERS), gds_dir, out_dir, log=log), out_dir)
            for c, p in libs.items():
                write_atomic(p, liberty(c, load(out_dir, c, cells)))
            write_atomic(vfile, verilog(load(out_dir, "typ", cells)))
            write_atomic(out_dir / "regen_seconds.txt", f"{time.time() - t:.1f}\n")
            write_atomic(stamp, key + "\n")
    return out_dir, libs, vfile


if __name__ == "__main__":
    import sys
    if len(sys.argv) != 2:
        sys.exit("usage: python -m lodechain.char.regen OUT_DIR")
    out = Path(sys.argv[1])
    regenerate(library_gds(out), out)
