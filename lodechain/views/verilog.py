"""Verilog behavioural models: python -m lodechain.views.verilog [--char build/char] [--out views/verilog/lode.v]

One file, every cell a module. Power pins VDD/VSS are ports only under `ifdef USE_POWER_PINS` (the
power-pin variant is the same file compiled with +define+USE_POWER_PINS). Combinational outputs are
`assign OUT = <function>;` with the Liberty function string of lodechain/cells/meta.py written verbatim
(`!`, `&`, `|`, `^` mean the same on 1-bit nets in Verilog, with the same precedence), so the Liberty
and the Verilog functions are literally equal. `specify` blocks give one path per Liberty arc with the typical
corner's cell_rise/cell_fall at the table point SPECIFY_POINT (ns; `timescale 1ns/1ps); latches and
flip-flops also get $setuphold (worst value of the constraint tables) and $width (minimum pulse width).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ..char.spice import CORNERS
from .liberty import num

REPO = Path(__file__).resolve().parents[2]
SPECIFY_POINT = (0.0966, 0.0234)    # input slew (ns), load (pF): kit index_1[1], index_2[1]
SPECIFY_CORNER = "typ"


def _interp(idx1, idx2, rows, x, y):
    """Bilinear interpolation of a table (kit axes when idx1/idx2 are None) at slew x, load y."""
    from ..char.kitlib import kit_axes
    ax = kit_axes()
    idx1, idx2 = idx1 or ax.slews, idx2 or ax.loads

    def seg(idx, v):
        k = max([i for i in range(len(idx) - 1) if idx[i] <= v] or [0])
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    i, fx = seg(idx1, x)
    j, fy = seg(idx2, y)
    return ((1 - fx) * (1 - fy) * rows[i][j] + fx * (1 - fy) * rows[i + 1][j]
            + (1 - fx) * fy * rows[i][j + 1] + fx * fy * rows[i + 1][j + 1])


def module(d: dict | None, cell: str, kind: str, inputs: list[str], outputs: list[str], functions: dict) -> list[str]:
    ports = inputs + outputs
    L = [f"module {cell} ("]
    items = [f"  input {p}" for p in inputs] + [f"  output {p}" for p in outputs]
    if items:
        L.append(",\n".join(items))
        L += ["`ifdef USE_POWER_PINS", "  ,inout VDD,", "  inout VSS", "`endif"]
    else:
        L += ["`ifdef USE_POWER_PINS", "  inout VDD,", "  inout VSS", "`endif"]
    L.append(");")
    sq = (d or {}).get("seq")
    if sq and sq["kind"] == "celem":
        y, g, ins = sq["out"], sq.get("gate"), list(sq["inputs"])
        eq = " && ".join(f"{ins[0]} == {p}" for p in ins[1:])
        L.append(f"  reg {y}_state;   // no keeper: {y} is driven only while the data inputs are equal"
                 + (f" and {g} = 0" if g else "") + ", else it keeps its charge")
        if g:
            L += [f"  always @* if (!{g} && {eq}) {y}_state = !{ins[0]};",
                  f"  always @({y}) if ({g} && {y} !== 1'bz) {y}_state = {y};   // value another driver left on the net",
                  f"  assign {y} = {g} ? 1'bz : {y}_state;"]
        else:
            L += [f"  always @* if ({eq}) {y}_state = !{ins[0]};", f"  assign {y} = {y}_state;"]
    elif sq:
        q = sq["out"]
        L.append(f"  reg {q}_state;")
        L.append(f"  assign {q} = {q}_state;")
        if sq["kind"] == "latch":
            L.append(f"  always @* if ({sq['enable']}) {q}_state = {sq['data']};")
        else:
            L.append(f"  always @(posedge {sq['clock']}) {q}_state <= {sq['data']};")
    for o in (outputs if not sq else []):
        f = functions[o]
        if kind == "tie":
            L.append(f"  assign {o} = 1'b{f};")
        else:
            L.append(f"  assign {o} = {f};")
    arcs = (d or {}).get("arcs", [])
    if arcs:
        L.append("  specify")
        for a in arcs:
            r, f = (_interp(a.get("index_1"), a.get("index_2"), a[k], *SPECIFY_POINT) for k in ("cell_rise", "cell_fall"))
            cond = f"if ({a['when'].replace('&', ' && ')}) " if a["when"] else ""
            if a.get("timing_type") == "rising_edge":
                L.append(f"    (posedge {a['related']} => ({a['pin']} +: {sq['data']})) = ({num(r)}, {num(f)});")
            else:
                L.append(f"    {cond}({a['related']} => {a['pin']}) = ({num(r)}, {num(f)});")
        for k in (d or {}).get("constraints", []):
            if k["timing_type"].startswith("setup"):
                edge = "negedge" if k["timing_type"].endswith("falling") else "posedge"
                hold = next(h for h in d["constraints"] if h["timing_type"] == k["timing_type"].replace("setup", "hold"))
                su = max(max(r) for r in k["rise_constraint"] + k["fall_constraint"])
                ho = max(max(r) for r in hold["rise_constraint"] + hold["fall_constraint"])
                L.append(f"    $setuphold({edge} {k['related']}, {k['pin']}, {num(su)}, {num(ho)});")
        for lvl, w in sorted((d or {}).get("min_pulse_width", {}).items()):
            L.append(f"    $width({'posedge' if lvl == 'high' else 'negedge'} {sq['enable'] if sq['kind'] == 'latch' else sq['clock']}, {num(w)});")
        L.append("  endspecify")
    L.append("endmodule")
    del ports
    return L


def verilog(cells: list[dict]) -> str:
    c = CORNERS[SPECIFY_CORNER]
    L = ["// Lode-Chain standard cells for IHP SG13G2: behavioural models. Generated by lodechain.views.verilog;",
         "// do not edit. Compile with +define+USE_POWER_PINS (or `define USE_POWER_PINS) for VDD/VSS ports.",
         f"// specify delays: {c.name} corner, tables interpolated at input slew {SPECIFY_POINT[0]} ns, load {SPECIFY_POINT[1]} pF.",
         "`timescale 1ns/1ps", ""]
    for d in sorted(cells, key=lambda d: d["cell"]):
        L += module(d, d["cell"], d["kind"], d["inputs"], d["outputs"], d["functions"])
        L.append("")
    return "\n".join(L)


def main(argv=None) -> int:
    from ..char.characterize import library_cells, load
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--char", type=Path, default=REPO / "build" / "char")
    ap.add_argument("--out", type=Path, default=REPO / "views" / "verilog" / "lode.v")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(verilog(load(a.char, SPECIFY_CORNER, a.cells or library_cells())))
    print(a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
