"""Parasitic extraction of one cell with klayout-pex (kpex) 2.5D in RC mode.

Why kpex 2.5D RC and not Magic: see docs/extraction.md (R and C; the kit's Magic 8.3.629 gives C only
here and kpex refuses it for sidewall double counting).

    from lodechain.char.extract import extract
    net = extract(Path("build/gds/lode_inv_1.gds"), "lode_inv_1", Path("build/pex"))
    # -> build/pex/lode_inv_1/lode_inv_1_rc.spice, a .SUBCKT lode_inv_1 <ports> with X sg13_lv_* devices,
    #    R and C elements. Port order is kpex's: read it with subckt_ports(net, cell).

The kit's LVS (lodechain.checks.kit.run_lvs, kit deck) first compares the layout with the hand CDL
(cdl/<cell>.cdl, or the `schematic` argument); a mismatch raises ExtractError, so a netlist is only ever made
from an LVS-clean cell. kpex then extracts from that kit .lvsdb (`--lvsdb`): kpex's own bundled LVS deck
does not match our multi-finger devices (ng=2 in the CDL) and is not used.
The result is cached: a second call with the same GDS and schematic bytes returns the existing file.
"""
from __future__ import annotations

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
KPEX_VERSION_TAG = "kitlvs+kpex-2.5D-RC-ticer-ccground0.01-4"
TICER_TAU = "0.1p"
CC_GROUND_FF = 0.01  # fF: coupling capacitors below this go to ground at both ends (ground_small_couplings)   # kpex's default TICER threshold: nodes with RC time constant <= 0.1 ps are eliminated


class ExtractError(RuntimeError):
    pass


def kpex_exe() -> str:
    """$KPEX, else the repo's .venv312/bin/kpex (made by `make venv`), else kpex on PATH."""
    for c in (os.environ.get("KPEX"), str(REPO / ".venv312" / "bin" / "kpex"), shutil.which("kpex")):
        if c and Path(c).exists():
            return c
    raise ExtractError("kpex not found: run `make venv` (creates .venv312 with klayout-pex) or set $KPEX")


def gds_content(data: bytes) -> bytes:
    """GDS bytes with the modification/access dates of BGNLIB and BGNSTR zeroed (they change on every write)."""
    out = bytearray(data)
    pos = 0
    while pos + 4 <= len(out):
        size = int.from_bytes(out[pos:pos + 2], "big")
        if size < 4:
            break
        if out[pos + 2:pos + 4] in (b"\x01\x02", b"\x05\x02"):   # BGNLIB, BGNSTR: 12 int16 dates
            out[pos + 4:pos + size] = bytes(size - 4)
        pos += size
    return bytes(out)


def _digest(*files: Path | None) -> str:
    h = hashlib.sha256(KPEX_VERSION_TAG.encode())
    for f in files:
        if f is None:
            h.update(b"\0")
        else:
            b = Path(f).read_bytes()
            h.update(gds_content(b) if str(f).endswith(".gds") else b)
    return h.hexdigest()


def extract(gds: Path, cell: str, out_dir: Path, schematic: Path | None = None, lvs: bool = True) -> Path:
    """Extract `cell` of `gds` into out_dir/<cell>/<cell>_rc.spice and return that path.

    schematic: CDL to LVS against (default cdl/<cell>.cdl); required when lvs is True.
    lvs=False: no LVS gate, kpex extracts with its own deck and a dummy schematic (only for cells with no
    devices, e.g. fill and tap, whose netlist is checked otherwise).
    """
    gds = Path(gds).resolve()
    if schematic is None and (REPO / "cdl" / f"{cell}.cdl").exists():
        schematic = REPO / "cdl" / f"{cell}.cdl"
    work = Path(out_dir).resolve() / cell
    work.parent.mkdir(parents=True, exist_ok=True)
    with open(work.parent / f".{cell}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)     # one extraction of a cell at a time (threads and processes)
        try:
            return _extract_locked(gds, cell, work, schematic, lvs)
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def _extract_locked(gds: Path, cell: str, work: Path, schematic: Path | None, lvs: bool) -> Path:
    net = work / f"{cell}_rc.spice"
    stamp = work / f"{cell}_rc.sha256"
    key = _digest(gds, schematic) + ("" if lvs else "-nolvs")
    if net.exists() and stamp.exists() and stamp.read_text().strip() == key:
        return net
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, PDK="ihp-sg13g2")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    cmd = [kpex_exe(), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", cell,
           "--2.5D", "--mode", "RC", "--reduce", "ticer", "--reduce-tau", TICER_TAU, "--threads", "1", "--out-dir", str(work / "kpex"), "-o", str(net)]
    if lvs:
        if schematic is None:
            raise ExtractError(f"no schematic for {cell}: write cdl/{cell}.cdl or pass schematic=")
        from ..checks.kit import run_lvs
        res = run_lvs(gds, Path(schematic).resolve(), work / "lvs", topcell=cell)
        if not res.match:
            raise ExtractError(f"kit LVS of {cell} against {schematic} does not match; see {work / 'lvs'}")
        cmd += ["--lvsdb", str(work / "lvs" / f"{cell}.lvsdb")]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=work, env=env, check=False)
    log = p.stdout + p.stderr
    (work / "kpex.log").write_text(log)
    if p.returncode != 0 or not net.exists():
        raise ExtractError(f"kpex failed on {cell} (rc {p.returncode}); see {work / 'kpex.log'}")
    # drop the date line so the netlist is byte-reproducible; ground the smallest coupling capacitors
    text = "".join(l for l in net.read_text().splitlines(keepends=True) if not l.startswith("***     Date:"))
    (work / f"{cell}_rc_raw.spice").write_text(text)
    net.write_text(ground_small_couplings(text))
    subckt_ports(net, cell)  # raises if the subcircuit is missing
    stamp.write_text(key + "\n")
    return net


def ground_small_couplings(text: str, threshold_ff: float = CC_GROUND_FF, ground: str = "VSS") -> str:
    """Replace every coupling capacitor below threshold_ff between two non-ground nodes by two capacitors of
    the same value from each node to `ground` (each node keeps its total capacitance; only the coupling to
    that one neighbour is lost). lode_lctnut: 2651 of 3361 capacitors (4.2 of 47.9 fF) grounded, ngspice
    2x faster, CLK->Q delays and transitions within 0.8 % (3 table points)."""
    out = []
    for line in text.splitlines(keepends=True):
        t = line.split()
        if line[:1] in "Cc" and len(t) >= 4 and t[3].endswith("f") and ground not in (t[1], t[2]):
            try:
                v = float(t[3][:-1])
            except ValueError:
                v = None
            if v is not None and v < threshold_ff:
                out.append(f"{t[0]}_a {t[1]} {ground} {t[3]}\n{t[0]}_b {t[2]} {ground} {t[3]}\n")
                continue
        out.append(line)
    return "".join(out)


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Port names of `.SUBCKT cell ...` in a SPICE file (continuation lines followed)."""
    lines = Path(netlist).read_text().splitlines()
    for i, l in enumerate(lines):
        t = l.split()
        if len(t) >= 2 and t[0].upper() == ".SUBCKT" and t[1] == cell:
            ports = t[2:]
            for c in lines[i + 1:]:
                if not c.startswith("+"):
                    break
                ports += c[1:].split()
            return [p for p in ports if "=" not in p]
    raise ExtractError(f".SUBCKT {cell} not found in {netlist}")
