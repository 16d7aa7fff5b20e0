"""A small Liberty reader (enough for our files and the kit's): groups, simple and complex attributes.

    lib = parse(Path("views/lib/lode_typ_1p20V_25C.lib").read_text())
    cell = lib.group("cell", "lode_inv_1")
    cell.attr("area")                        # '6.048'  (strings; floats via .num())
    for t in cell.group("pin", "Y").groups("timing"): t.table("cell_rise")  # -> (index_1, index_2, values)
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

_TOKEN = re.compile(r'\s*(?:/\*.*?\*/\s*)*(?:("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict = field(default_factory=dict)         # simple: name -> str
    complex: dict = field(default_factory=dict)       # name -> list of arg lists
    children: list = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def groups(self, kind: str) -> list["Group"]:
        return [g for g in self.children if g.kind == kind]

    def group(self, kind: str, name: str | None = None) -> "Group":
        for g in self.children:
            if g.kind == kind and (name is None or g.name == name):
                return g
        raise KeyError(f"no {kind}({name}) in {self.kind}({self.name})")

    def attr(self, name: str, default=None):
        return self.attrs.get(name, default)

    def num(self, name: str) -> float:
        return float(self.attrs[name])

    def table(self, kind: str):
        g = self.group(kind)
        idx1 = [float(x) for x in g.complex["index_1"][0][0].split(",")]
        idx2 = [float(x) for x in g.complex["index_2"][0][0].split(",")] if "index_2" in g.complex else []
        rows = [[float(x) for x in r.split(",")] for r in g.complex["values"][0]]
        return idx1, idx2, rows


def _tokens(text: str):
    pos = 0
    n = len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            rest = text[pos:].strip()
            if not rest or rest.startswith("/*"):
                return
            raise ValueError(f"Liberty syntax error near {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1) is not None:
            yield m.group(1)[1:-1]
        elif m.group(2) is not None:
            yield m.group(2)
        elif m.group(4) is not None:
            yield m.group(4)


def parse(text: str) -> Group:
    toks = list(_tokens(text))
    i = 0

    def statement(parent: Group):
        nonlocal i
        name = toks[i]
        i += 1
        if toks[i] == ":":
            val = toks[i + 1]
            i += 2
            if i < len(toks) and toks[i] == ";":
                i += 1
            parent.attrs[name] = val
            return
        if toks[i] != "(":
            raise ValueError(f"expected ( or : after {name}")
        i += 1
        args = []
        while toks[i] != ")":
            if toks[i] != ",":
                args.append(toks[i])
            i += 1
        i += 1
        if i < len(toks) and toks[i] == "{":
            i += 1
            g = Group(name, args)
            while toks[i] != "}":
                statement(g)
            i += 1
            parent.children.append(g)
        else:
            if i < len(toks) and toks[i] == ";":
                i += 1
            parent.complex.setdefault(name, []).append(args)

    root = Group("root", [])
    while i < len(toks):
        statement(root)
    if len(root.children) != 1:
        raise ValueError("expected one library group")
    return root.children[0]
