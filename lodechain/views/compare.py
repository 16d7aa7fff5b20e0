"""Compare a committed generated text (Liberty, Verilog) with a regenerated one.

Everything that is not a number must be identical; numbers must agree within RTOL relative or ATOL
absolute. Why a tolerance at all: the numbers come from ngspice and are printed with 6 significant
digits; on one machine two runs are byte-identical (measured), but another CPU / libm may move the last
printed digit. RTOL = 1e-3 is 10x coarser than that last digit and 100x finer than any defect we look
for (a halved delay is a 50 % change). ATOL = 1e-6 (in the file's units: ns, pF, pJ, pW) covers values
that are numerically zero (e.g. the tap cell's leakage, energies near 0).
"""
from __future__ import annotations

import re

RTOL = 1e-3
ATOL = 1e-6
_NUM = re.compile(r"[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?")


def _split(text: str):
    parts, nums = [], []
    pos = 0
    for m in _NUM.finditer(text):
        # a number glued to a name (lode_inv_1, sg13g2) is part of the name
        if m.start() > 0 and (text[m.start() - 1].isalnum() or text[m.start() - 1] == "_"):
            continue
        parts.append(text[pos:m.start()])
        nums.append(m.group(0))
        pos = m.end()
    parts.append(text[pos:])
    return parts, nums


def differences(committed: str, regenerated: str, rtol: float = RTOL, atol: float = ATOL,
                limit: int = 20) -> list[str]:
    """Human-readable differences (empty list: equal within the tolerance)."""
    pa, na = _split(committed)
    pb, nb = _split(regenerated)
    if pa != pb:
        la, lb = committed.splitlines(), regenerated.splitlines()
        for k, (x, y) in enumerate(zip(la, lb)):
            if _split(x)[0] != _split(y)[0]:
                return [f"text differs at line {k + 1}: {x.strip()!r} vs {y.strip()!r}"]
        return [f"text differs: {len(la)} vs {len(lb)} lines"]
    out = []
    for k, (x, y) in enumerate(zip(na, nb)):
        a, b = float(x), float(y)
        if abs(a - b) > atol + rtol * max(abs(a), abs(b)):
            line = committed[:sum(len(p) for p in pa[:k + 1]) + sum(len(n) for n in na[:k])].count("\n") + 1
            out.append(f"line {line}: committed {x} vs regenerated {y}")
            if len(out) >= limit:
                break
    return out
