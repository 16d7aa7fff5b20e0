"""Per-cell metadata: kind and logic function, the one source for Liberty `function`, the Verilog model,
and the characterization arcs. Pins and their directions come from the hand CDL (`*.PININFO` line of
cdl/<cell>.cdl), so they are written in one place only.

Function strings use Liberty syntax: `!` not, `&` and, `|` or, `^` xor, parentheses, `1`/`0`.

kind:
  comb   combinational: one function per output
  tie    constant output (function "1" or "0"), no arcs
  tap, fill   physical only: power pins, no signal pins
  latch  level-sensitive latch: `latch` = dict(enable=pin, data=pin, out=pin, enable_high=True)
  ff     flip-flop: `ff` = dict(clock=pin, data=pin, out=pin, rising=True)
  celem  C-element (no keeper): seq = dict(inputs=(data pins), out=pin[, gate=pin]); out = !inputs[0] while all
         data inputs are equal (and gate = 0), else out is not driven and keeps its charge
         (lodechain/char/celem.py; Liberty statetable, three_state on the gate)

Add a cell by adding one entry to META (and its CDL).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
POWER = ("VDD", "VSS")


@dataclass(frozen=True)
class Meta:
    kind: str
    functions: dict = field(default_factory=dict)   # output pin -> Liberty function string
    seq: dict = field(default_factory=dict)         # latch/ff description (see module doc)
    note: str = ""


META: dict[str, Meta] = {}
for _d in (1, 2, 4, 8):
    META[f"lode_inv_{_d}"] = Meta("comb", {"Y": "!A"})
    META[f"lode_buf_{_d}"] = Meta("comb", {"X": "A"})
    META[f"lode_fill_{_d}"] = Meta("fill")
META["lode_tiehi"] = Meta("tie", {"L_HI": "1"})
META["lode_tielo"] = Meta("tie", {"L_LO": "0"})
META["lode_tap"] = Meta("tap")
for _c in ("lode_dlatch_ref", "lode_lcdnut", "lode_lctnut"):   # latches of issue 5: Q = D while CLK = 1
    META[_c] = Meta("latch", seq=dict(enable="CLK", data="D", out="Q"))
# level shifters and the isolation cell (issue 7): characterized by lodechain/views/ls_char.py, Liberty liberty_ls.py
for _c in ("lode_lsup_1", "lode_lsup_2", "lode_lsdn_1", "lode_lsdn_2"):
    META[_c] = Meta("shifter", {"X": "A"})
META["lode_iso"] = Meta("shifter", {"X": "A & !ISO"})
META["lode_cel2"] = Meta("celem", seq=dict(inputs=("A", "B"), out="Y"))
META["lode_cel3"] = Meta("celem", seq=dict(inputs=("A", "B", "C"), out="Y"))
META["lode_celcg2"] = Meta("celem", seq=dict(inputs=("A", "B"), out="Y", gate="CLK"))
META["lode_celcg3"] = Meta("celem", seq=dict(inputs=("A", "B", "C"), out="Y", gate="CLK"))
# LCTNUT storage nodes holding value v: I1, I3, I5, I7 = v; I2, I4, I6, I8 and the C-element outputs I9, I10 = !v
# (docs/latches.md); the flip-flop's master nets are MI1..MI10 and MQ, its slave's SI1..SI10 and Q. state_nodes
# (port -> 1: same level as the stored value, 0: inverted) give the characterization its DC start states
# (lodechain.char.seq.ff_nodeset).
_LCT = {f"I{k}": int(k in (1, 3, 5, 7)) for k in range(1, 11)}
META["lode_dff_lctnut"] = Meta("ff", seq=dict(clock="CLK", data="D", out="Q", state_nodes={   # rising edge
    "MQ": 1, "Q": 1, **{f"M{n}": x for n, x in _LCT.items()}, **{f"S{n}": x for n, x in _LCT.items()}}))

# combinational gates (cells/gates.py, drawn from their CDL)
META["lode_nand2_1"] = Meta("comb", {"Y": "!(A & B)"})
META["lode_nand3_1"] = Meta("comb", {"Y": "!(A & B & C)"})
META["lode_nor2_1"] = Meta("comb", {"Y": "!(A | B)"})
META["lode_nor3_1"] = Meta("comb", {"Y": "!(A | B | C)"})
META["lode_and2_1"] = Meta("comb", {"X": "A & B"})
META["lode_or2_1"] = Meta("comb", {"X": "A | B"})
META["lode_aoi21_1"] = Meta("comb", {"Y": "!((A1 & A2) | B)"})
META["lode_oai21_1"] = Meta("comb", {"Y": "!((A1 | A2) & B)"})
META["lode_xor2_1"] = Meta("comb", {"X": "A ^ B"})
META["lode_mux2_1"] = Meta("comb", {"X": "(A0 & !S) | (A1 & S)"})
META["lode_nand2_2"] = Meta("comb", {"Y": "!(A & B)"})
META["lode_nor2_2"] = Meta("comb", {"Y": "!(A | B)"})
META["lode_and2_2"] = Meta("comb", {"X": "A & B"})
META["lode_or2_2"] = Meta("comb", {"X": "A | B"})
META["lode_and3_1"] = Meta("comb", {"X": "A & B & C"})
META["lode_or3_1"] = Meta("comb", {"X": "A | B | C"})
META["lode_xnor2_1"] = Meta("comb", {"Y": "!(A ^ B)"})


def meta(cell: str) -> Meta:
    if cell not in META:
        raise KeyError(f"no metadata for {cell!r}: add it to lodechain/cells/meta.py")
    return META[cell]


def pins(cell: str) -> list[tuple[str, str]]:
    """[(pin, dir)] from the CDL's *.PININFO line, in its order; dir is 'input', 'output' or 'inout'."""
    cdl = REPO / "cdl" / f"{cell}.cdl"
    for line in cdl.read_text().splitlines():
        if line.upper().startswith("*.PININFO"):
            out = []
            for tok in line.split()[1:]:
                name, d = tok.rsplit(":", 1)
                out.append((name, {"I": "input", "O": "output", "B": "inout"}[d.upper()]))
            return out
    raise ValueError(f"{cdl} has no *.PININFO line")


def signal_pins(cell: str) -> tuple[list[str], list[str]]:
    """(inputs, outputs) without the power pins."""
    ps = [(p, d) for p, d in pins(cell) if p not in POWER]
    return [p for p, d in ps if d == "input"], [p for p, d in ps if d == "output"]


_TOK = re.compile(r"\s*([A-Za-z_][A-Za-z_0-9]*|[!&|^()01])")


def evaluate(function: str, values: dict[str, int]) -> int:
    """Value (0/1) of a Liberty function string for pin values. Precedence: ! > & > ^ > |."""
    toks = []
    pos, s = 0, function.strip()
    while pos < len(s):
        m = _TOK.match(s, pos)
        if not m:
            raise ValueError(f"bad function {function!r} at {s[pos:]!r}")
        toks.append(m.group(1))
        pos = m.end()
        while pos < len(s) and s[pos].isspace():
            pos += 1
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def take():
        nonlocal i
        i += 1
        return toks[i - 1]

    def atom():
        t = take()
        if t == "!":
            return 1 - atom()
        if t == "(":
            v = orx()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {function!r}")
            return v
        if t in ("0", "1"):
            return int(t)
        if t is None or not re.match(r"[A-Za-z_]", t):
            raise ValueError(f"bad function {function!r}")
        return int(values[t]) & 1

    def andx():
        v = atom()
        while peek() == "&":
            take()
            v &= atom()
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            take()
            v ^= andx()
        return v

    def orx():
        v = xorx()
        while peek() == "|":
            take()
            v |= xorx()
        return v

    v = orx()
    if i != len(toks):
        raise ValueError(f"trailing tokens in {function!r}")
    return v


def function_inputs(function: str) -> list[str]:
    return sorted({t for t in _TOK.findall(function) if re.match(r"[A-Za-z_]", t)})
