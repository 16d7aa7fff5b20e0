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
