"""Tech-independent macro LEF written from the layout.

PIN geometry = the cell's pin shapes exactly (Cell.pins, drawn with the .pin purpose);
OBS = every other routing-layer and cut-layer shape of the flattened layout, minus the pin shapes,
so that a router sees all metal but never an obstruction over a pin. VDD/VSS: USE POWER/GROUND,
SHAPE ABUTMENT. Pin directions come from the hand-written CDL (*.PININFO, read by cells/meta.py) and the
macro CLASS from the cell's kind in cells/meta.py. Usage: python -m lodechain.views.lef OUT.lef [CELL ...]
"""
from __future__ import annotations

import argparse
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from ..cells.meta import meta, pins
from ..geometry import Box, Cell, write_gds
from ..jobs import run_folder, run_tool
from ..rules import GRID, layer
from ..template import ROW_H, SITE_W, TRACK_PITCH_Y as TRACK_PITCH

SITE_NAME = "LodeSite"
LIBRARY_LEF = "lode.lef"            # views/lef/<this>
ROUTING = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
POWER = {"VDD": "POWER", "VSS": "GROUND", "VDDH": "POWER"}   # VDDH: 3.3 V of the level shifters


class LefError(ValueError):
    pass


def macro_class(name: str) -> str:
    """LEF CLASS from the cell's kind in lodechain/cells/meta.py. A cell that meta.py does not list yet
    (its kind and function are needed for the Liberty, not for the LEF) is a plain CORE cell when its
    schematic has at least one signal input and one signal output; tie, tap and fill cells, which the
    ports cannot tell apart, must be listed."""
    try:
        m = meta(name)
    except KeyError:
        d = pin_directions(name)
        sig = {v for p, v in d.items() if p not in POWER}
        if {"INPUT", "OUTPUT"} <= sig:
            return "CORE"
        raise LefError(f"{name}: no kind in lodechain/cells/meta.py, and its ports {d} do not show it is a "
                       "logic cell") from None
    if m.kind == "fill":
        return "CORE SPACER"
    if m.kind == "tap":
        return "CORE WELLTAP"
    if m.kind == "tie":
        values = set(m.functions.values())
        if values == {"1"}:
            return "CORE TIEHIGH"
        if values == {"0"}:
            return "CORE TIELOW"
        raise LefError(f"{name}: tie cell with functions {m.functions}")
    return "CORE"


def pin_directions(name: str) -> dict[str, str]:
    """Port -> LEF DIRECTION, from the hand CDL's *.PININFO (through cells.meta.pins)."""
    try:
        return {p: d.upper() for p, d in pins(name)}
    except (OSError, ValueError) as e:
        raise LefError(f"{name}: no pin directions ({e})") from e


def _fmt(v: float) -> str:
    s = f"{round(v / GRID) * GRID:.3f}"
    return "0.000" if s == "-0.000" else s


def _rects(region: kdb.Region, dbu: float) -> list[tuple[float, float, float, float]]:
    """Manhattan region -> non-overlapping rectangles (horizontal slabs), sorted."""
    out = []
    for poly in region.merged().each():
        for trap in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = trap.bbox()
            if trap.num_points() != 4 or trap.area() != b.area():
                raise LefError(f"non-Manhattan shape {trap} cannot be written as a LEF RECT")
            out.append((b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


def _flat_layout(cell: Cell) -> tuple[kdb.Layout, int]:
    """The cell as written to GDS, read back flat with KLayout (includes any sub-cell shapes)."""
    with tempfile.TemporaryDirectory() as d:
        p = write_gds(Path(d) / f"{cell.name}.gds", cell)
        ly = kdb.Layout()
        ly.read(str(p))
    top = ly.cell(cell.name)
    top.flatten(True)
    return ly, top.cell_index()


def macro(cell: Cell) -> str:
    name = cell.name
    width = round(getattr(cell, "width", 0.0) or 0.0, 4)
    if width <= 0:
        raise LefError(f"{name}: the cell has no width (start it from frame())")
    nsites = width / SITE_W
    if abs(nsites - round(nsites)) > 1e-6:
        raise LefError(f"{name}: width {width} is not a whole number of {SITE_W} um sites")
    dirs = pin_directions(name)
    if set(dirs) != set(cell.pins):
        raise LefError(f"{name}: layout pins {sorted(cell.pins)} differ from the schematic ports {sorted(dirs)}")
    ly, ci = _flat_layout(cell)
    dbu = ly.dbu
    top = ly.cell(ci)

    def region(lay: str) -> kdb.Region:
        l, d = layer(lay)
        li = ly.find_layer(l, d)
        return kdb.Region() if li is None else kdb.Region(top.begin_shapes_rec(li))

    def box_region(boxes) -> kdb.Region:
        r = kdb.Region()
        for b in boxes:
            r.insert(kdb.Box(round(b.x0 / dbu), round(b.y0 / dbu), round(b.x1 / dbu), round(b.y1 / dbu)))
        return r

    lines = [f"MACRO {name}", f"  CLASS {macro_class(name)} ;", f"  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {_fmt(width)} BY {_fmt(ROW_H)} ;", "  SYMMETRY X Y ;", f"  SITE {SITE_NAME} ;"]
    pin_shapes: dict[str, list[Box]] = {}
    for net in sorted(cell.pins, key=lambda n: (n in POWER, n)):
        lines += [f"  PIN {net}", f"    DIRECTION {dirs[net]} ;", f"    USE {POWER.get(net, 'SIGNAL')} ;"]
        if net in POWER:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        by_layer: dict[str, list[Box]] = {}
        for metal, b in cell.pins[net]:
            if metal not in ROUTING:
                raise LefError(f"{name}: pin {net} on {metal}, not a routing layer")
            by_layer.setdefault(metal, []).append(b)
            pin_shapes.setdefault(metal, []).append(b)
        for metal in sorted(by_layer, key=ROUTING.index):
            lines.append(f"      LAYER {metal} ;")
            for r in _rects(box_region(by_layer[metal]), dbu):
                lines.append("        RECT " + " ".join(_fmt(v) for v in r) + " ;")
        lines += ["    END", f"  END {net}"]
    obs = []
    for lay in ROUTING + CUTS:
        reg = region(lay) - box_region(pin_shapes.get(lay, []))
        rects = _rects(reg, dbu)
        if rects:
            obs.append(f"    LAYER {lay} ;")
            obs += ["      RECT " + " ".join(_fmt(v) for v in r) + " ;" for r in rects]
    if obs:
        lines += ["  OBS", *obs, "  END"]
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def header() -> str:
    return "\n".join([
        "# Lode-Chain standard cells, macro LEF (tech-independent: read it after the kit's sg13g2_tech.lef).",
        "# Generated by lodechain/views/lef.py from the layout generators; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"SITE {SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {_fmt(SITE_W)} BY {_fmt(ROW_H)} ;",
        f"END {SITE_NAME}",
        "",
    ]) + "\n"


def library(cells: list[Cell]) -> str:
    return header() + "\n".join(macro(c) for c in sorted(cells, key=lambda c: c.name)) + "\nEND LIBRARY\n"


def main(argv: list[str] | None = None) -> int:
    from ..cells import CELLS, generate
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out", type=Path)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    try:
        text = library([generate(n) for n in (a.cells or sorted(CELLS))])
    except (KeyError, LefError) as e:
        print(f"lodechain.views.lef: error: {e.args[0] if e.args else e}", file=sys.stderr)
        return 2
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(text)
    print(a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())


# ---------------------------------------------------------------------------------------------
# Reading a macro LEF back and comparing it with the layout (used by the checks in tests/)

def parse_lef(text: str) -> dict:
    """Macros of a LEF written by this module (or any plain macro LEF with RECTs):
    {name: {"class", "size": (w, h), "site", "symmetry", "pins": {net: {"direction", "use", "shape",
    "rects": {layer: [(x0, y0, x1, y1)]}}}, "obs": {layer: [rects]}}}; "sites": {name: (w, h)} under key ""."""
    out: dict = {"": {"sites": {}}}
    toks = text.replace(";", " ; ").split()
    i, n = 0, len(toks)

    def stmt() -> list[str]:
        nonlocal i
        s = []
        while i < n and toks[i] != ";":
            s.append(toks[i])
            i += 1
        i += 1
        return s

    while i < n:
        t = toks[i]
        if t == "#":
            i += 1
            continue
        if t == "SITE":
            name = toks[i + 1]
            i += 2
            size = None
            while toks[i] != "END":
                s = stmt()
                if s[0] == "SIZE":
                    size = (float(s[1]), float(s[3]))
            i += 2
            out[""]["sites"][name] = size
        elif t == "MACRO":
            name = toks[i + 1]
            i += 2
            m = {"class": None, "size": None, "site": None, "symmetry": None, "pins": {}, "obs": {}}
            while not (toks[i] == "END" and toks[i + 1] == name):
                if toks[i] == "PIN":
                    net = toks[i + 1]
                    i += 2
                    p = {"direction": None, "use": None, "shape": None, "rects": {}}
                    while not (toks[i] == "END" and toks[i + 1] == net):
                        if toks[i] == "PORT":
                            i += 1
                            lay = None
                            while toks[i] != "END":
                                s = stmt()
                                if s[0] == "LAYER":
                                    lay = s[1]
                                elif s[0] == "RECT":
                                    p["rects"].setdefault(lay, []).append(tuple(float(v) for v in s[1:5]))
                            i += 1
                        else:
                            s = stmt()
                            if s[0] in ("DIRECTION", "USE", "SHAPE"):
                                p[s[0].lower()] = s[1]
                    i += 2
                    m["pins"][net] = p
                elif toks[i] == "OBS":
                    i += 1
                    lay = None
                    while toks[i] != "END":
                        s = stmt()
                        if s[0] == "LAYER":
                            lay = s[1]
                        elif s[0] == "RECT":
                            m["obs"].setdefault(lay, []).append(tuple(float(v) for v in s[1:5]))
                    i += 1
                else:
                    s = stmt()
                    if s[0] == "CLASS":
                        m["class"] = " ".join(s[1:])
                    elif s[0] == "SIZE":
                        m["size"] = (float(s[1]), float(s[3]))
                    elif s[0] == "SITE":
                        m["site"] = s[1]
                    elif s[0] == "SYMMETRY":
                        m["symmetry"] = " ".join(s[1:])
            i += 2
            out[name] = m
        else:
            i += 1
    return out


def _region(rects, dbu: float = 0.001) -> kdb.Region:
    r = kdb.Region()
    for x0, y0, x1, y1 in rects:
        r.insert(kdb.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
    return r.merged()


def layout_pins(gds: Path, top: str) -> dict[str, dict[str, kdb.Region]]:
    """Pin shapes of a GDS cell: {net: {metal: Region}} from <metal>.pin shapes and the <metal>.text
    labels that sit on them (the labels the kit's LVS reads). A pin shape without a label, or with two
    different labels, is an error."""
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise LefError(f"{gds}: no cell {top}")
    cell.flatten(True)
    out: dict[str, dict[str, kdb.Region]] = {}
    for metal in ROUTING:
        pl, tl = ly.find_layer(*layer(metal + ".pin")), ly.find_layer(*layer(metal + ".text"))
        if pl is None:
            continue
        labels = []
        if tl is not None:
            for sh in cell.shapes(tl).each():
                if sh.is_text():
                    labels.append((sh.text.string, sh.text.trans.disp))
        for poly in kdb.Region(cell.shapes(pl)).merged().each():
            nets = {s for s, p in labels if poly.inside(p)}
            if len(nets) != 1:
                raise LefError(f"{top}: {metal}.pin shape {poly} carries labels {sorted(nets) or 'none'}")
            net = nets.pop()
            out.setdefault(net, {}).setdefault(metal, kdb.Region()).insert(poly)
    return {net: {m: r.merged() for m, r in d.items()} for net, d in out.items()}


def compare_with_layout(lef_text: str, gds_for: dict[str, Path]) -> list[str]:
    """Differences between the LEF and the layouts: pins (net set and exact geometry per layer),
    SIZE against the prBoundary, OBS overlapping a pin. Empty list = they agree."""
    lef = parse_lef(lef_text)
    errs: list[str] = []
    for name, gds in sorted(gds_for.items()):
        m = lef.get(name)
        if m is None:
            errs.append(f"{name}: not in the LEF")
            continue
        lp = layout_pins(gds, name)
        if set(lp) != set(m["pins"]):
            errs.append(f"{name}: LEF pins {sorted(m['pins'])} != layout pins {sorted(lp)}")
        for net in sorted(set(lp) & set(m["pins"])):
            lef_rects = m["pins"][net]["rects"]
            for metal in sorted(set(lp[net]) | set(lef_rects)):
                a = lp[net].get(metal, kdb.Region())
                b = _region(lef_rects.get(metal, []))
                if not (a ^ b).is_empty():
                    errs.append(f"{name}: pin {net} on {metal}: LEF and layout pin shapes differ "
                                f"by {(a ^ b).area() * 1e-6:.4f} um2")
            for metal, rects in m["obs"].items():
                ov = _region(rects) & lp[net].get(metal, kdb.Region())
                if not ov.is_empty():
                    errs.append(f"{name}: OBS on {metal} overlaps pin {net}")
        ly = kdb.Layout()
        ly.read(str(gds))
        bl = ly.find_layer(*layer("prBoundary.boundary"))
        bb = kdb.Region(ly.cell(name).begin_shapes_rec(bl)).bbox() if bl is not None else None
        if bb is None or bb.empty():
            errs.append(f"{name}: no prBoundary in the layout")
        elif m["size"] is None or abs(m["size"][0] - bb.width() * ly.dbu) > 1e-6 or \
                abs(m["size"][1] - bb.height() * ly.dbu) > 1e-6:
            errs.append(f"{name}: LEF SIZE {m['size']} != prBoundary {bb.width() * ly.dbu} x {bb.height() * ly.dbu}")
    return errs


def off_track_pins(lef_text: str) -> list[str]:
    """Signal pins that no vertical (Metal2) track crosses: with rows and tracks aligned to the row
    origin, a pin must span an x = SITE_W/2 + k*SITE_W line (a site centre) to be reached from Metal2."""
    bad = []
    for name, m in parse_lef(lef_text).items():
        if not name:
            continue
        for net, p in m["pins"].items():
            if net in POWER:
                continue
            hit = False
            for rects in p["rects"].values():
                for x0, y0, x1, y1 in rects:
                    k0 = int((x0 - SITE_W / 2) // SITE_W)
                    hit |= any(x0 - 1e-6 <= SITE_W / 2 + k * SITE_W <= x1 + 1e-6 for k in range(k0, k0 + 3))
            if not hit:
                bad.append(f"{name}/{net}")
    return bad


def access_def(lef_text: str, cells: list[str] | None = None) -> str:
    """A DEF that places every cell with signal pins in the four orientations a row allows (rows
    N, FS with cells as drawn and mirrored), abutted in sequence, each signal pin on its own net,
    with the block's tracks (vertical at site centres, horizontal half a pitch off the row edges)."""
    lef = parse_lef(lef_text)
    names = [n for n in (cells or sorted(lef)) if n and any(p not in POWER for p in lef[n]["pins"])]
    dbu = 1000
    orients = [("N", "N"), ("N", "FN"), ("FS", "FS"), ("FS", "S")]
    width = sum(round(lef[n]["size"][0] * dbu) for n in names) + 2 * round(SITE_W * dbu)
    margin = 4 * round(SITE_W * dbu)
    rows, comps, nets = [], [], []
    sw, rh = round(SITE_W * dbu), round(ROW_H * dbu)
    die_w, die_h = width + 2 * margin, len(orients) * rh + 2 * rh
    for r, (row_o, cell_o) in enumerate(orients):
        y = rh + r * rh
        rows.append(f"ROW row{r} {SITE_NAME} {margin} {y} {row_o} DO {width // sw} BY 1 STEP {sw} 0 ;")
        x = margin + sw
        for n in names:
            inst = f"i{r}_{n}"
            comps.append(f"- {inst} {n} + PLACED ( {x} {y} ) {cell_o} ;")
            for p in lef[n]["pins"]:
                if p not in POWER:
                    nets.append(f"- n_{inst}_{p} ( {inst} {p} ) + USE SIGNAL ;")
            x += round(lef[n]["size"][0] * dbu)
    tracks = []
    for lay in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        tracks.append(f"TRACKS X {margin + sw // 2} DO {(die_w - margin) // sw} STEP {sw} LAYER {lay} ;")
        py = round(TRACK_PITCH * dbu)
        tracks.append(f"TRACKS Y {rh + py // 2} DO {(die_h - rh) // py} STEP {py} LAYER {lay} ;")
    return "\n".join(["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN lode_access ;",
                      f"UNITS DISTANCE MICRONS {dbu} ;", f"DIEAREA ( 0 0 ) ( {die_w} {die_h} ) ;", *rows, *tracks,
                      f"COMPONENTS {len(comps)} ;", *comps, "END COMPONENTS",
                      f"NETS {len(nets)} ;", *nets, "END NETS", "END DESIGN", ""])


def drt_pin_access(tech_lef: Path, lef: Path, work: Path, cells: list[str] | None = None) -> tuple[list[str], str]:
    """OpenROAD's detailed-router pin access (the analysis detailed routing starts from) on every cell
    in every row orientation. Returns the 'cell/pin' without an access point, and the log."""
    work = run_folder(work, "pin_access")
    (work / "access.def").write_text(access_def(Path(lef).read_text(), cells))
    (work / "access.tcl").write_text(
        f"read_lef {tech_lef}\nread_lef {lef}\nread_def {work / 'access.def'}\n"
        "set_routing_layers -signal Metal2-Metal5\npin_access\nputs LODE_DONE\n")
    p = run_tool(["openroad", "-exit", "-no_init", "-no_splash", str(work / "access.tcl")],
                 capture_output=True, text=True)
    log = p.stdout + p.stderr
    (work / "access.log").write_text(log)
    missing = sorted({f"{c}/{pin}" for pin, c in re.findall(r"No access point for \S+?/(\S+) \((\S+)\)", log)})
    if "LODE_DONE" not in log and not missing:
        raise LefError(f"pin_access did not finish; see {work / 'access.log'}")
    return missing, log
