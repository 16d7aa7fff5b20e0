"""Read one .SUBCKT from a CDL or extracted SPICE file and prepare it for ngspice.

CDL writes MOS devices as `M... d g s b sg13_lv_nmos ...`; the kit models are subcircuits, so for
ngspice every M line becomes an X line (kit-notes 6). Extracted netlists (Magic, kpex) already use X.
Internal nets can be exposed as extra ports so a bench can attach strike sources to them without
hierarchical node references; the circuit itself is not changed.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    params: dict = field(default_factory=dict)

    @property
    def w(self) -> float:
        return _num(self.params.get("w", "0"))

    @property
    def l(self) -> float:
        return _num(self.params.get("l", "0"))

    @property
    def mult(self) -> int:
        return int(round(_num(self.params.get("m", "1"))))


@dataclass
class Subckt:
    name: str
    ports: list[str]
    lines: list[str]          # body lines (continuations joined), without .SUBCKT/.ENDS
    source: Path | None = None

    def devices(self) -> list[Device]:
        out = []
        for ln in self.lines:
            t = ln.split()
            if not t or t[0][0].upper() not in "MX":
                continue
            pos = [x for x in t[1:] if "=" not in x]
            params = dict(x.lower().split("=", 1) for x in t[1:] if "=" in x)
            model = pos[-1] if pos else ""
            if model.lower() not in MOS_MODELS:
                continue
            if len(pos) < 5:
                raise NetlistError(f"{self.name}: MOS line with fewer than 4 nets: {ln}")
            d, g, s, b = pos[:4]
            out.append(Device(t[0], model.lower(), d, g, s, b, params))
        return out

    def nets(self) -> set[str]:
        n = set(self.ports)
        for dev in self.devices():
            n.update((dev.d, dev.g, dev.s, dev.b))
        return n

    def text(self, name: str | None = None, expose: list[str] = (), merge_caps: bool = False) -> str:
        """ngspice text of the subckt (M -> X), optionally with internal nets added as ports and the
        parallel capacitors merged (merge_parallel_caps)."""
        lower = {p.lower() for p in self.ports}
        nets = {n.lower() for n in self.nets()} | _all_tokens(self.lines)
        extra = []
        for n in expose:
            if n.lower() in lower:
                continue
            if n.lower() not in nets:
                raise NetlistError(f"{self.name}: net {n} not found in the netlist")
            extra.append(n)
        body = []
        for ln in (merge_parallel_caps(self.lines) if merge_caps else self.lines):
            if ln[:1].upper() == "M":
                ln = "X" + ln
            body.append(ln)
        head = f".subckt {name or self.name} {' '.join(self.ports + extra)}"
        return "\n".join([head, *body, ".ends"]) + "\n"


def merge_parallel_caps(lines: list[str]) -> list[str]:
    """Capacitors between the same two nets summed into one (an exact rewrite of the circuit). kpex
    writes ~6000 capacitors on ~120 nets for the LCTNUT, most of them parallel; merged they are ~700
    and an upset case simulates 1.24x faster (2.3x with KLU) with the same node voltages (measured)."""
    total: dict[tuple[str, str], float] = {}
    rest = []
    for ln in lines:
        t = ln.split()
        if len(t) == 4 and t[0][:1].upper() == "C" and "=" not in ln:
            a, b = t[1], t[2]
            if a == b:
                continue
            k = (a, b) if a <= b else (b, a)
            total[k] = total.get(k, 0.0) + _num(t[3])
        else:
            rest.append(ln)
    return rest + [f"Cmerged{i} {a} {b} {c:.6e}" for i, ((a, b), c) in enumerate(total.items())]


def _num(s: str) -> float:
    s = s.strip().lower()
    m = re.fullmatch(r"([-+0-9.eE]+)([a-z]*)", s)
    if not m:
        raise NetlistError(f"not a number: {s}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    suf = m.group(2)
    if suf not in scale:
        raise NetlistError(f"unknown suffix in {s}")
    return float(m.group(1)) * scale[suf]


def _all_tokens(lines) -> set[str]:
    out = set()
    for ln in lines:
        for t in ln.split()[1:]:
            if "=" not in t:
                out.add(t.lower())
    return out


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def read_subckt(path: Path | str, name: str | None = None) -> Subckt:
    """The .SUBCKT `name` (or the only/last one) of a CDL or SPICE file. Comments are dropped."""
    path = Path(path)
    lines = _logical_lines(path.read_text())
    found: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for ln in lines:
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            t = s.split()
            ports = [p for p in t[2:] if "=" not in p]
            cur = Subckt(t[1], ports, [], path)
        elif low.startswith(".ends"):
            if cur is not None:
                found[cur.name.lower()] = cur
            cur = None
        elif cur is not None:
            cur.lines.append(s)
    if not found:
        raise NetlistError(f"{path}: no .SUBCKT")
    if name is None:
        if len(found) > 1:
            raise NetlistError(f"{path}: several subckts, name one of {sorted(found)}")
        return next(iter(found.values()))
    if name.lower() not in found:
        raise NetlistError(f"{path}: no .SUBCKT {name} (has {sorted(found)})")
    return found[name.lower()]
