"""The paper's own classes, read at run time from the reference text (never copied into the repo).

Tables 1-3 of refs/000_5c9153c56959bcdb.txt (lines 129-139, 189-199, 205-217) are parsed from the file;
the storage-module outcomes stated in the prose (cases D1-D3, T1-T3) are listed below only as node sets
with the line that states them, so the sweep can be compared with them case by case.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

REF = "000_5c9153c56959bcdb.txt"
# The papers sit beside the repository (../shared/refs from its root); LODE_REFS names another folder.
REFS = Path(__file__).resolve().parents[2].parent / "shared" / "refs"


def ref_path() -> Path:
    p = Path(os.environ.get("LODE_REFS", REFS)) / REF
    if not p.is_file():
        raise FileNotFoundError(f"the paper's text {p} is missing (expected in ../shared/refs beside the "
                                "repository, or in the folder LODE_REFS names)")
    return p


_ROW = re.compile(r"([\d.]+)\t([^\t]+)\tQ = ([01])\t([AB])")


def tables() -> list[dict]:
    """Rows {table, line, nodes (tuple), stored, cls} of Tables 1-3 (LCDNUT: 1; LCTNUT: 2, 3)."""
    lines = ref_path().read_text().splitlines()
    out = []
    table = None
    for i, ln in enumerate(lines, 1):
        m = re.match(r"TABLE (\d)\.", ln)
        if m:
            table = int(m.group(1))
            continue
        if table in (1, 2, 3):
            for t, nodes, q, cls in _ROW.findall(ln):
                ns = tuple(x.strip() for x in nodes.split(","))
                out.append({"table": table, "line": i, "nodes": ns, "stored": int(q), "cls": cls,
                            "cell": "lode_lcdnut" if table == 1 else "lode_lctnut"})
    return out


# Storage-module outcomes stated in the prose: (nodes, stored, flipped, undetermined, line).
# "self-recovers" = both sets empty.
PROSE = [
    (("I4", "I8"), 1, (), (), 79),
    (("I4", "I6"), 1, (), (), 81),
    (("I4", "I8"), 0, (), (), 83),
    (("I4", "I6"), 0, ("I5", "I6"), ("I4", "I7"), 83),
    (("I3", "I7"), 1, (), (), 85),
    (("I3", "I7"), 0, (), (), 85),
    (("I3", "I5"), 1, ("I4", "I5"), ("I3", "I6"), 85),
    (("I3", "I5"), 0, ("I3", "I4"), ("I2", "I5"), 85),
    (("I1", "I8"), 1, ("I1", "I8"), ("I2", "I7"), 91),
    (("I3", "I8"), 1, (), (), 91),
    (("I1", "I8"), 0, (), (), 93),
    (("I3", "I8"), 0, ("I1", "I2"), ("I3", "I8"), 93),
    (("I1", "I2", "I3"), 1, ("I2", "I3"), ("I1", "I4"), 97),
    (("I2", "I3", "I4"), 1, ("I2", "I3"), ("I1", "I4"), 97),
    (("I1", "I2", "I3"), 0, ("I1", "I2"), ("I3", "I8"), 99),
    (("I2", "I3", "I4"), 0, ("I3", "I4"), ("I2", "I5"), 99),
    (("I1", "I3", "I5"), 1, ("I2", "I3", "I4", "I5"), ("I1", "I6"), 103),
    (("I1", "I4", "I6"), 1, (), (), 103),
    (("I1", "I5", "I7"), 1, ("I1", "I6", "I7", "I8"), ("I2", "I5"), 103),
    (("I1", "I3", "I5"), 0, ("I1", "I2", "I3", "I4"), ("I5", "I8"), 105),
    (("I1", "I4", "I6"), 0, ("I6", "I7", "I8"), ("I1", "I4", "I5"), 105),
    (("I1", "I5", "I7"), 0, ("I5", "I6", "I7", "I8"), ("I1", "I4"), 105),
    (("I1", "I2", "I4"), 1, (), (), 112),
    (("I3", "I4", "I7"), 1, (), (), 112),
    (("I5", "I6", "I8"), 1, (), (), 112),
    (("I1", "I2", "I4"), 0, ("I1", "I2", "I3", "I4"), ("I5", "I8"), 114),
    (("I3", "I4", "I7"), 0, ("I3", "I4", "I5", "I6"), ("I2", "I7"), 114),
    (("I5", "I6", "I8"), 0, ("I5", "I6", "I7", "I8"), ("I1", "I4"), 114),
]
