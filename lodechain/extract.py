"""Parasitic extraction of one cell with klayout-pex (kpex) 2.5D in RC mode.

Why kpex 2.5D RC and not Magic: see docs/extraction.md (R and C; the kit's Magic 8.3.629 gives C only
here and kpex refuses it for sidewall double counting).

    from lodechain.extract import extract
    net = extract(Path("build/gds/lode_inv_1.gds"), "lode_inv_1", Path("build/pex"))
    # -> build/pex/lode_inv_1/<digest>/lode_inv_1_rc.spice, a .SUBCKT lode_inv_1 <ports> with X sg13_lv_* devices,
    #    R and C elements. Port order is kpex's: read it with subckt_ports(net, cell).

The kit's LVS (lodechain.checks.kit.run_lvs, kit deck) first compares the layout with the hand CDL
(cdl/<cell>.cdl, or the `schematic` argument); a mismatch raises ExtractError, so a netlist is only ever made
from an LVS-clean cell. kpex then extracts from that kit .lvsdb (`--lvsdb`): kpex's own bundled LVS deck
does not match our multi-finger devices (ng=2 in the CDL) and is not used.
The result is cached by content: a second call with the same GDS and schematic bytes returns the existing
file, and `kit_lvs` (the LVS tests) shares the extraction's LVS run.
"""
from __future__ import annotations

import hashlib
import os
import shutil
from pathlib import Path

from .jobs import locked, run_tool

REPO = Path(__file__).resolve().parents[1]
KPEX_VERSION_TAG = "kitlvs+kpex-2.5D-RC-ticer-ccground0.01-4"
TICER_TAU = "0.1p"   # kpex's default TICER threshold: nodes with RC time constant <= 0.1 ps are eliminated
CC_GROUND_FF = 0.01  # fF: coupling capacitors below this go to ground at both ends (ground_small_couplings)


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


def _paths(gds: Path, cell: str, out_dir: Path, schematic: Path | None, lvs: bool):
    """(gds, schematic, the run folder of these inputs, its lock file). The folder is keyed by the inputs'
    content (out_dir/<cell>/<digest>): runs on other inputs of the same cell (a damaged copy) never share it,
    and runs on the same inputs share one result, made once under the lock."""
    gds = Path(gds).resolve()
    if schematic is None and (REPO / "cdl" / f"{cell}.cdl").exists():
        schematic = REPO / "cdl" / f"{cell}.cdl"
    if lvs and schematic is None:
        raise ExtractError(f"no schematic for {cell}: write cdl/{cell}.cdl or pass schematic=")
    key = _digest(gds, schematic)[:16] + ("" if lvs else "-nolvs")
    work = Path(out_dir).resolve() / cell / key
    work.mkdir(parents=True, exist_ok=True)
    return gds, schematic, work, work.parent / f".{key}.lock"


def kit_lvs(gds: Path, cell: str, out_dir: Path, schematic: Path | None = None):
    """The kit LVS of `cell` against its CDL (default cdl/<cell>.cdl), run once per content: the extraction
    gate and the LVS tests share it. Returns a LvsResult (lodechain.checks.kit) whose run_dir holds the .lvsdb."""
    gds, schematic, work, lock = _paths(gds, cell, out_dir, schematic, True)
    with locked(lock):
        return _kit_lvs_locked(gds, cell, schematic, work)


def _kit_lvs_locked(gds: Path, cell: str, schematic: Path, work: Path):
    from .checks.kit import LvsResult, run_lvs
    stamp, run_dir = work / "lvs.outcome", work / "lvs"
    if stamp.exists():
        return LvsResult(stamp.read_text().strip() == "match", run_dir, (run_dir / "run.log").read_text())
    if run_dir.exists():                # left by a run that stopped before its outcome was written
        shutil.rmtree(run_dir)
    res = run_lvs(gds, Path(schematic).resolve(), work / "lvs.run", topcell=cell)
    os.replace(res.run_dir, run_dir)
    stamp.write_text("match\n" if res.match else "mismatch\n")
    return LvsResult(res.match, run_dir, res.log)


def lvsdb(gds: Path, cell: str, out_dir: Path, schematic: Path | None = None) -> Path:
    """The kit LVS database of `cell` (layout nets and devices), from the shared kit LVS run."""
    return kit_lvs(gds, cell, out_dir, schematic).run_dir / f"{cell}.lvsdb"


def extract(gds: Path, cell: str, out_dir: Path, schematic: Path | None = None, lvs: bool = True) -> Path:
    """Extract `cell` of `gds` into out_dir/<cell>/<digest>/<cell>_rc.spice and return that path.

    schematic: CDL to LVS against (default cdl/<cell>.cdl); required when lvs is True.
    lvs=False: no LVS gate, kpex extracts with its own deck and a dummy schematic (only for cells with no
    devices, e.g. fill and tap, whose netlist is checked otherwise).
    """
    gds, schematic, work, lock = _paths(gds, cell, out_dir, schematic, lvs)
    with locked(lock):
        net, stamp = work / f"{cell}_rc.spice", work / f"{cell}_rc.done"
        if net.exists() and stamp.exists():
            return net
        env = dict(os.environ, PDK="ihp-sg13g2")
        env.setdefault("PDK_ROOT", "/opt/pdk")
        kdir = work / "kpex"
        if kdir.exists():               # left by a run that stopped before its stamp was written
            shutil.rmtree(kdir)
        cmd = [kpex_exe(), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", cell,
               "--2.5D", "--mode", "RC", "--reduce", "ticer", "--reduce-tau", TICER_TAU, "--threads", "1",
               "--out-dir", str(kdir), "-o", str(net)]
        if lvs:
            res = _kit_lvs_locked(gds, cell, schematic, work)
            if not res.match:
                raise ExtractError(f"kit LVS of {cell} against {schematic} does not match; see {res.run_dir}")
            cmd += ["--lvsdb", str(res.run_dir / f"{cell}.lvsdb")]
        p = run_tool(cmd, capture_output=True, text=True, cwd=work, env=env, check=False)
        log = p.stdout + p.stderr
        (work / "kpex.log").write_text(log)
        if p.returncode != 0 or not net.exists():
            raise ExtractError(f"kpex failed on {cell} (rc {p.returncode}); see {work / 'kpex.log'}")
        # drop the date line so the netlist is byte-reproducible; ground the smallest coupling capacitors
        text = "".join(l for l in net.read_text().splitlines(keepends=True) if not l.startswith("***     Date:"))
        (work / f"{cell}_rc_raw.spice").write_text(text)
        net.write_text(ground_small_couplings(text))
        subckt_ports(net, cell)  # raises if the subcircuit is missing
        stamp.write_text(KPEX_VERSION_TAG + "\n")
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
