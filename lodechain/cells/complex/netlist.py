"""Stage 1 of the netlist-driven cell builder: read a hand-written CDL schematic into flat MOS devices.

Understands what our CDL files hold: `.SUBCKT name pins`, `M` devices (`Mx d g s b model w= l= ng= m=`),
`X` instances of subcircuits defined in the same file (flattened, inner nets prefixed `inst/`),
`+` continuation lines, `*` comments and `.PININFO`. Anything else is an error, never skipped.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from ...primitives import DEVICES

POWER = ("VDD", "VSS")
_SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}   # suffix -> um (SPICE m = milli)


class NetlistError(ValueError):
    """The CDL is malformed or holds something the builder cannot draw."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float      # um, one finger
    l: float      # um

    @property
    def kind(self) -> str:
        return DEVICES[self.model][0]

    def other(self, net: str) -> str:
        """The S/D net on the other side from `net`."""
        if net == self.d:
            return self.s
        if net == self.s:
            return self.d
        raise KeyError(f"{self.name}: {net} is not a source/drain net")


@dataclass
class Circuit:
    name: str
    pins: list[str]
    devices: list[Device] = field(default_factory=list)

    def nets(self) -> set[str]:
        return {n for d in self.devices for n in (d.d, d.g, d.s)}

    def count(self) -> dict[str, int]:
        out = {"n": 0, "p": 0}
        for d in self.devices:
            out[d.kind] += 1
        return out


def _value(text: str) -> float:
    """SPICE number in metres-with-suffix as our CDL writes it (0.74u, 740.00n, 7.4e-07) -> um."""
    m = re.fullmatch(r"([-+0-9.eE]+)([unpm]?)", text.strip().lower())
    if not m:
        raise NetlistError(f"cannot read the number {text!r}")
    v = float(m.group(1))
    if m.group(2) == "" and abs(v) < 1e-3:      # plain metres (7.4e-07)
        return round(v * 1e6, 6)
    if m.group(2) == "m":                         # SPICE 'm' is milli: 1e-3 m = 1000 um
        return round(v * 1e3, 6)
    return round(v * _SCALE[m.group(2)], 6)


def _lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError("continuation line with nothing before it")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def parse_cdl(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Subcircuit name -> (pins, statement token lists)."""
    subs: dict[str, tuple[list[str], list[list[str]]]] = {}
    cur: str | None = None
    for line in _lines(text):
        tok = line.split()
        key = tok[0].upper()
        if key == ".SUBCKT":
            if cur is not None:
                raise NetlistError(f".SUBCKT {tok[1]} inside .SUBCKT {cur}")
            cur = tok[1]
            subs[cur] = ([t for t in tok[2:] if "=" not in t], [])
        elif key == ".ENDS":
            cur = None
        elif key in (".GLOBAL", ".PARAM", ".OPTION", ".OPTIONS", ".END"):
            continue
        elif cur is None:
            raise NetlistError(f"statement outside a .SUBCKT: {line!r}")
        elif key[0] in "MX":
            subs[cur][1].append(tok)
        else:
            raise NetlistError(f"{cur}: the builder draws MOS devices and subcircuits only, not {line!r}")
    if cur is not None:
        raise NetlistError(f".SUBCKT {cur} has no .ENDS")
    return subs


def _flatten(subs, name: str, mapping: dict[str, str], prefix: str, out: list[Device], depth: int = 0) -> None:
    if depth > 8:
        raise NetlistError(f"subcircuit nesting too deep at {name}")
    pins, stmts = subs[name]

    def net(n: str) -> str:
        if n in mapping:
            return mapping[n]
        if n.upper() in POWER:
            return n.upper()
        return prefix + n

    for tok in stmts:
        params = {k.lower(): v for k, v in (t.split("=", 1) for t in tok if "=" in t)}
        plain = [t for t in tok if "=" not in t]
        if tok[0][0].upper() == "M":
            if len(plain) != 6:
                raise NetlistError(f"{name}: MOS needs 'M d g s b model': {' '.join(tok)}")
            _, d, g, s, b, model = plain
            if model not in DEVICES:
                raise NetlistError(f"{name}: unknown device model {model!r}")
            w, l = _value(params["w"]), _value(params["l"])
            ng, m = int(float(params.get("ng", 1))), int(float(params.get("m", 1)))
            for i in range(ng * m):
                suffix = "" if ng * m == 1 else f".{i}"
                out.append(Device(prefix + plain[0] + suffix, model, net(d), net(g), net(s), net(b),
                                  round(w / ng, 6), l))
        else:
            sub = plain[-1]
            if sub not in subs:
                raise NetlistError(f"{name}: instance {plain[0]} of unknown subcircuit {sub!r}")
            inner_pins = subs[sub][0]
            actual = plain[1:-1]
            if len(actual) != len(inner_pins):
                raise NetlistError(f"{name}: {plain[0]} has {len(actual)} nets, {sub} has {len(inner_pins)} pins")
            _flatten(subs, sub, {p: net(a) for p, a in zip(inner_pins, actual)}, prefix + plain[0] + "/",
                     out, depth + 1)


def read_circuit(path: Path | str, top: str | None = None) -> Circuit:
    text = Path(path).read_text()
    subs = parse_cdl(text)
    if not subs:
        raise NetlistError(f"{path}: no .SUBCKT")
    top = top or Path(path).stem
    if top not in subs:
        raise NetlistError(f"{path}: no .SUBCKT {top}")
    pins = subs[top][0]
    devs: list[Device] = []
    _flatten(subs, top, {p: (p.upper() if p.upper() in POWER else p) for p in pins}, "", devs)
    c = Circuit(top, [p.upper() if p.upper() in POWER else p for p in pins], devs)
    for d in devs:
        want = "VSS" if d.kind == "n" else "VDD"
        if d.b != want:
            raise NetlistError(f"{top}: {d.name} body is {d.b}; the row's tap ring ties it to {want}")
        if d.g in POWER:
            raise NetlistError(f"{top}: {d.name} gate tied to {d.g} is not supported by the builder")
    return c


def split_wide(c: Circuit, wmax: dict[str, float]) -> Circuit:
    """Devices wider than their band become equal parallel fingers (same d/g/s)."""
    import math
    out = []
    for d in c.devices:
        n = math.ceil(d.w / wmax[d.kind] - 1e-9)
        if n <= 1:
            out.append(d)
        else:
            out += [replace(d, name=f"{d.name}.f{i}", w=round(d.w / n, 6)) for i in range(n)]
    return Circuit(c.name, c.pins, out)
