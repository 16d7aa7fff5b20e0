"""Layout pictures from the real GDS (matplotlib), with the template's levels marked.

python -m lodechain.views.picture GDS CELL OUT.png [--levels]"""
from __future__ import annotations

import argparse
from pathlib import Path

import klayout.db as kdb
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

from ..rules import layer  # noqa: E402
from ..template import ROW_H, template  # noqa: E402

STYLE = [  # drawing order, colour, alpha
    ("NWell", "#8fbc8f", 0.25), ("pSD", "#ffd27f", 0.35), ("ThickGateOx", "#c0a0ff", 0.25),
    ("Activ", "#3cb043", 0.6), ("GatPoly", "#d62728", 0.7), ("Cont", "#111111", 0.9),
    ("Metal1", "#1f77b4", 0.45), ("Via1", "#333333", 0.9), ("Metal2", "#9467bd", 0.4),
    ("Metal3", "#17becf", 0.35), ("prBoundary.boundary", "none", 1.0),
]


def draw(gds: Path, cell: str, out: Path, levels: bool = False, title: str | None = None) -> Path:
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise KeyError(f"cell {cell!r} not in {gds}")
    bb = top.dbbox()
    fig, ax = plt.subplots(figsize=(max(4, bb.width() * 0.9 + (3 if levels else 1)), 7))
    for name, colour, alpha in STYLE:
        li = ly.find_layer(*layer(name))
        if li is None:
            continue
        reg = kdb.Region(top.begin_shapes_rec(li)).merged()
        for poly in reg.each():
            pts = [(p.x * ly.dbu, p.y * ly.dbu) for p in poly.to_simple_polygon().each_point()]
            if name.startswith("prBoundary"):
                ax.add_patch(Polygon(pts, fill=False, ls="--", ec="k", lw=1))
            else:
                ax.add_patch(Polygon(pts, fc=colour, ec=colour, alpha=alpha, lw=0.5))
    if levels:
        t = template()
        for y, text in [(0, "VSS rail"), (t.n_bot, "NMOS band bottom"), (t.n_top, "NMOS band top"),
                        (t.ptap_mid_bot, "ptap ring, middle strip"), (t.nwell_bot, "NWell edge"),
                        (t.ntap_mid_bot, "ntap ring, middle strip"), (t.p_bot, "PMOS band bottom"),
                        (t.p_top, "PMOS band top"), (ROW_H, "VDD rail")]:
            ax.axhline(y, color="grey", lw=0.4, ls=":")
            ax.text(bb.right + 0.4, y, f"{y:.3f}  {text}", va="center", fontsize=7)
    ax.set_xlim(bb.left - 0.3, bb.right + (3.2 if levels else 0.3))
    ax.set_ylim(bb.bottom - 0.2, bb.top + 0.2)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(title or cell)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return out


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("gds", type=Path)
    ap.add_argument("cell")
    ap.add_argument("out", type=Path)
    ap.add_argument("--levels", action="store_true")
    a = ap.parse_args()
    draw(a.gds, a.cell, a.out, a.levels)
