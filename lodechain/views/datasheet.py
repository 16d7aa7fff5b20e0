"""Datasheets: python -m lodechain.views.datasheet [--lib views/lib] [--gds build/gds] [--out docs/datasheets]
                                                  [--png build/datasheets]

One Markdown page per cell, written from the committed Liberty files (every corner found in --lib) and the
layout: a picture of the layout (PNG drawn with matplotlib from the GDS at build time into build/, never
committed; the page links it by relative path), pin list, function, size and area, leakage, and delay /
transition / energy at a few table points per arc and corner.
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from ..cells.meta import meta, pins
from .libparse import parse

REPO = Path(__file__).resolve().parents[2]
POINTS = ((0, 0), (1, 1), (3, 3), (6, 6))   # (slew index, load index) shown in the tables
LAYERS = (  # drawn bottom to top: (layer name in the kit .lyp, colour, alpha)
    ("NWell.drawing", "#c8c8ff", 0.5), ("pSD.drawing", "#ffd0a0", 0.35), ("Activ.drawing", "#40b040", 0.7),
    ("GatPoly.drawing", "#d03030", 0.8), ("Cont.drawing", "#202020", 0.9), ("Metal1.drawing", "#3060ff", 0.45),
    ("Via1.drawing", "#000000", 0.9), ("Metal2.drawing", "#c060c0", 0.4))


def picture(gds: Path, cell: str, png: Path) -> Path:
    import gdstk
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon as MPoly

    from ..rules import layer
    lib = gdstk.read_gds(str(gds))
    c = next(x for x in lib.cells if x.name == cell)
    polys = c.get_polygons()
    (x0, y0), (x1, y1) = c.bounding_box()
    fig, ax = plt.subplots(figsize=(max(2.5, (x1 - x0) * 0.9), (y1 - y0) * 0.9), dpi=100)
    for name, colour, alpha in LAYERS:
        try:
            ln, dt = layer(name)
        except Exception:
            continue
        for p in polys:
            if p.layer == ln and p.datatype == dt:
                ax.add_patch(MPoly(p.points, closed=True, facecolor=colour, edgecolor=colour, alpha=alpha, lw=0.3))
    for lab in c.get_labels():
        ax.text(lab.origin[0], lab.origin[1], lab.text, fontsize=7, ha="center", va="center", weight="bold")
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_title(cell, fontsize=8)
    ax.tick_params(labelsize=6)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, bbox_inches="tight")
    plt.close(fig)
    return png


def _f(x: float, scale: float = 1.0, nd: int = 4) -> str:
    return f"{x * scale:.{nd}g}"


def page(cell: str, libs: dict, png_rel: str) -> str:
    """libs: corner name -> parsed Liberty library."""
    first = next(iter(libs.values())).group("cell", cell)
    m = meta(cell)
    area = first.num("area")
    L = [f"# {cell}", "", f"![layout of {cell}]({png_rel})", "",
         f"*Layout picture generated at build time (`make views`) into `{png_rel.split('/', 2)[-1]}`.*", "",
         f"Kind: {m.kind}. Area {area:g} um^2 (row height 6.30 um, width {area / 6.30:g} um)."]
    funcs = [f"`{p.name} = {p.attr('function')}`" for p in first.groups("pin") if p.attr("function")]
    if funcs:
        L.append("Function: " + ", ".join(funcs) + ".")
    for st in first.groups("statetable"):
        outs = [p for p in first.groups("pin") if p.attr("state_function")]
        L.append("Function (Liberty `statetable`, inputs : current : next of the internal node IQ): "
                 f"`{st.attr('table')}`; " + ", ".join(f"`{p.name} = {p.attr('state_function')}`" for p in outs)
                 + "".join(f", not driven (three-state) while `{p.attr('three_state')}`" for p in outs
                           if p.attr("three_state")) + ".")
        L.append("N = no change: the output is then not driven and keeps its value as charge (no keeper); "
                 "retention times in docs/characterization.md.")
    L += ["", "## Pins", "", "| pin | direction | " + " | ".join(f"C {c} (fF)" for c in libs) + " |",
          "|---|---|" + "---|" * len(libs)]
    for p, d in pins(cell):
        caps = []
        for lib in libs.values():
            cg = lib.group("cell", cell)
            try:
                caps.append(_f(cg.group("pin", p).num("capacitance"), 1e3, 3))
            except (KeyError, ValueError):
                caps.append("-")
        kind = "power" if p in ("VDD", "VDDH") else "ground" if p == "VSS" else d
        L.append(f"| {p} | {kind} | " + " | ".join(caps) + " |")
    L += ["", "## Leakage (pW)", "", "| state | " + " | ".join(libs) + " |", "|---|" + "---|" * len(libs)]
    def key(lp):   # a state, and the supply it is drawn from when the cell has several (level shifters)
        return (lp.attr("when"), lp.attr("related_pg_pin", ""))
    keys = [key(lp) for lp in first.groups("leakage_power")]
    several = len({k[1] for k in keys}) > 1
    for st in keys:
        row = []
        for lib in libs.values():
            cg = lib.group("cell", cell)
            row.append(next(_f(lp.num("value")) for lp in cg.groups("leakage_power") if key(lp) == st))
        label = f"{st[0]} (from {st[1]})" if several else st[0]
        L.append(f"| {label} | " + " | ".join(row) + " |")
    L.append("| average | " + " | ".join(_f(lib.group("cell", cell).num("cell_leakage_power"))
                                        for lib in libs.values()) + " |")
    arcs = [(p.name, t) for p in first.groups("pin") for t in p.groups("timing")]
    if arcs:
        L += ["", "## Timing and energy",
              "",
              "Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). "
              "Input slew (ns) / load (pF) at the points shown."]
        for corner, lib in libs.items():
            cg = lib.group("cell", cell)
            for pin_name in dict.fromkeys(p for p, _ in arcs):
                pg = cg.group("pin", pin_name)
                for t, ip in zip(pg.groups("timing"), pg.groups("internal_power")):
                    rel = t.attr("related_pin")
                    when = f" when {t.attr('when')}" if t.attr("when") else ""
                    tt = t.attr("timing_type", "combinational")
                    tt = "" if tt == "combinational" else f", {tt}"
                    L += ["", f"**{corner}: {rel} -> {pin_name}{when}** ({t.attr('timing_sense')}{tt})", "",
                          "| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |",
                          "|---|---|---|---|---|---|---|---|"]
                    tabs = {k: t.table(k) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
                    tabs.update({k: ip.table(k) for k in ("rise_power", "fall_power")})
                    i1, i2, _ = tabs["cell_rise"]
                    pts = POINTS if len(i1) == 7 else [(k, k) for k in range(min(len(i1), len(i2)))]
                    for i, j in pts:
                        vals = [_f(tabs[k][2][i][j]) for k in ("cell_rise", "cell_fall", "rise_transition",
                                                               "fall_transition")]
                        vals += [_f(tabs[k][2][i][j], 1e3, 3) for k in ("rise_power", "fall_power")]
                        L.append(f"| {i1[i]:g} | {i2[j]:g} | " + " | ".join(vals) + " |")
    cons = [(p.name, t) for p in first.groups("pin") for t in p.groups("timing")
            if t.attr("timing_type", "").startswith(("setup", "hold"))]
    if cons:
        L += ["", "## Timing constraints (ns)", "",
              "Setup / hold of the data pin to the clock edge; pass criterion in docs/characterization.md. "
              "Rows: data slew; columns: clock slew (ns)."]
        for corner, lib in libs.items():
            cg = lib.group("cell", cell)
            for pin_name, t0 in cons:
                t = next(x for x in cg.group("pin", pin_name).groups("timing")
                         if x.attr("timing_type") == t0.attr("timing_type"))
                for k in ("rise_constraint", "fall_constraint"):
                    i1, i2, rows = t.table(k)
                    L += ["", f"**{corner}: {t.attr('timing_type')} {pin_name} -> {t.attr('related_pin')}, {k}**", "",
                          "| D slew \\ CLK slew | " + " | ".join(f"{x:g}" for x in i2) + " |",
                          "|---|" + "---|" * len(i2)]
                    for x, r in zip(i1, rows):
                        L.append(f"| {x:g} | " + " | ".join(_f(v) for v in r) + " |")
            clk = [p for p in cg.groups("pin") if p.attr("clock") == "true"]
            for p in clk:
                mp = [f"{k.replace('min_pulse_width_', '')} {_f(float(v))} ns" for k, v in sorted(p.attrs.items())
                      if k.startswith("min_pulse_width")]
                if mp:
                    L += ["", f"{corner}: minimum pulse width of {p.name}: " + ", ".join(mp) + "."]
    L += ["", "Source: the committed Liberty files " + ", ".join(f"`views/lib/{n}.lib`" for n in
                                                                 (lib.name for lib in libs.values())) + ".", ""]
    return "\n".join(L)


def load_libs(lib_dir: Path) -> dict:
    """corner tag -> parsed Liberty files of that corner: the library's lode_<corner>.lib and the level
    shifters' two-supply lode_ls_<corner>.lib (typ, slow, fast order)."""
    from ..char.spice import CORNERS
    from . import liberty, liberty_ls
    libs = {}
    for c in ("typ", "slow", "fast"):
        files = [lib_dir / f"{liberty.lib_name(c)}.lib", lib_dir / f"{liberty_ls.lib_name(c)}.lib"]
        found = [parse(f.read_text()) for f in files if f.exists()]
        if found:
            libs[CORNERS[c].name] = found
    return libs


def libs_of(cell: str, libs: dict) -> dict:
    """corner tag -> the parsed Liberty that holds `cell` (corners without it are left out)."""
    out = {}
    for corner, found in libs.items():
        for lib in found:
            try:
                lib.group("cell", cell)
            except KeyError:
                continue
            out[corner] = lib
            break
    if not out:
        raise KeyError(f"{cell}: in no Liberty file of {sorted(libs)}")
    return out


def datasheet_cells() -> list[str]:
    """The characterized library cells and the level shifters / isolation cell (their own Liberty)."""
    from ..cells.meta import META
    from ..char.characterize import library_cells
    return sorted(set(library_cells()) | {c for c, m in META.items() if m.kind == "shifter"})


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lib", type=Path, default=REPO / "views" / "lib")
    ap.add_argument("--gds", type=Path, default=REPO / "build" / "gds")
    ap.add_argument("--out", type=Path, default=REPO / "docs" / "datasheets")
    ap.add_argument("--png", type=Path, default=REPO / "build" / "datasheets")
    ap.add_argument("--no-png", action="store_true")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    libs = load_libs(a.lib)
    a.out.mkdir(parents=True, exist_ok=True)
    for cell in a.cells or datasheet_cells():
        png = a.png / f"{cell}.png"
        if not a.no_png:
            picture(a.gds / f"{cell}.gds", cell, png)
        (a.out / f"{cell}.md").write_text(page(cell, libs_of(cell, libs), os.path.relpath(png, a.out)))
    print(f"{a.out}: {len(a.cells or datasheet_cells())} datasheets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
