"""Supply connectivity of device-less cells (tap, fill) with Magic.

The kit's KLayout LVS and netgen both skip a circuit with no devices (the kit's own sg13g2_fill_1 gives
'FAIL (netlists do not match)' in run_lvs.py, and netgen says 'has no elements ... Not checked'), so for
these cells we extract with Magic and require the ports to be exactly the schematic's supply nets, unshorted.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from ..rules import KitError, kit_file

MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"

EXTRACT_TCL = """gds read {gds}
load {cell}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o {out}
quit -noprompt
"""


def magic_ports(gds: Path, cell: str, run_dir: Path) -> list[str]:
    """Ports and device count of the Magic-extracted subcircuit."""
    if not shutil.which("magic"):
        raise KitError("magic is not on PATH: needed to extract device-less cells")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{cell}_magic.spice"
    tcl = run_dir / "extract.tcl"
    tcl.write_text(EXTRACT_TCL.format(gds=Path(gds).resolve(), cell=cell, out=out.name))
    env = dict(os.environ, PDK="ihp-sg13g2")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit_file(MAGICRC)), str(tcl.name)],
                   cwd=run_dir, env=env, capture_output=True, text=True, check=False)
    if not out.exists():
        raise RuntimeError(f"magic wrote no netlist for {cell}; see {run_dir}")
    text = out.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise RuntimeError(f"no .subckt {cell} in {out}")
    body = text[m.end():].split(".ends")[0]
    if any(line.strip() and not line.startswith("*") for line in body.splitlines()):
        raise AssertionError(f"{cell}: Magic extracted devices in a device-less cell:\n{body}")
    return sorted(m.group(1).split())


def cdl_ports(cdl: Path, cell: str) -> list[str]:
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*)$", Path(cdl).read_text(), re.M | re.I)
    if not m:
        raise ValueError(f"no .SUBCKT {cell} in {cdl}")
    return sorted(m.group(1).split())
