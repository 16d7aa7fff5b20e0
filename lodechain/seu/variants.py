"""LCTNUT variants made from the hand CDL, for the pairing analysis and the damaged copy of issue 6.

- pairing(a, b, c, d): CE1 = C(a, b) -> I9, CE2 = C(c, d) -> I10 (ours: I1, I5, I3, I7).
- cut_input(): CE1's second input (I5) cut from I5 and joined to its first (I1): CE1 is then only an
  inverter of I1 and no longer intercepts errors (the damaged copy that issue 6 asks the sweep to catch).
Written under build/ at run time; never committed.
"""
from __future__ import annotations

from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
SRC = REPO / "cdl" / "lode_lctnut.cdl"
CE_GATES = {"MPA1": 0, "MNA1": 0, "MPB1": 1, "MNB1": 1, "MPA2": 2, "MNA2": 2, "MPB2": 3, "MNB2": 3}


def _rewire(gates: tuple[str, str, str, str]) -> str:
    out = []
    for ln in SRC.read_text().splitlines():
        t = ln.split()
        if t and t[0] in CE_GATES:
            t[2] = gates[CE_GATES[t[0]]]
            ln = " ".join(t)
        out.append(ln)
    return "\n".join(out) + "\n"


def pairing(a: str, b: str, c: str, d: str, out_dir: Path) -> Path:
    p = Path(out_dir) / f"lode_lctnut_pair_{a}{b}_{c}{d}.cdl"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(_rewire((a, b, c, d)))
    return p


def cut_input(out_dir: Path) -> Path:
    p = Path(out_dir) / "lode_lctnut_cut_ce1_i5.cdl"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(_rewire(("I1", "I1", "I3", "I7")))
    return p


PAIRINGS = {"ours C(I1,I5) C(I3,I7)": ("I1", "I5", "I3", "I7"),
            "alt C(I1,I3) C(I5,I7)": ("I1", "I3", "I5", "I7"),
            "alt C(I1,I7) C(I3,I5)": ("I1", "I7", "I3", "I5")}


def _in_family(tok: str, net: str) -> bool:
    """`tok` is `net` or one of its extracted sub-nodes (kpex names them net.P0.GatPoly, net.$32.Metal3, ...)."""
    t, n = tok.lower(), net.lower()
    return t == n or t.startswith(n + ".")


def cut_gate(src: Path, out: Path, drain: str = "I9", gate: str = "I5", tie: str = "I1") -> Path:
    """Damaged copy of any LCTNUT netlist (hand CDL or extracted): every MOS whose drain or source is on
    `drain` (or a sub-node of it) and whose gate is on `gate` gets its gate moved to `tie`. With the
    defaults this cuts CE1's input I5 and ties it to I1 (CE1 becomes an inverter of I1). Raises if no
    device or a number of devices other than 2 (one pMOS, one nMOS) is rewired."""
    from .netlist import MOS_MODELS
    lines, n = [], 0
    for ln in Path(src).read_text().splitlines():
        t = ln.split()
        if t and t[0][:1].upper() in "MX" and any(x.lower() in MOS_MODELS for x in t):
            pos = [i for i, x in enumerate(t[1:], 1) if "=" not in x]
            d, g, s = (t[pos[0]], t[pos[1]], t[pos[2]])
            if (_in_family(d, drain) or _in_family(s, drain)) and _in_family(g, gate):
                t[pos[1]] = tie
                ln = " ".join(t)
                n += 1
        lines.append(ln)
    if n != 2:
        raise ValueError(f"{src}: {n} devices with a S/D on {drain} and gate on {gate} (want 2)")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out
