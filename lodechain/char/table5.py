"""Table 5 of refs/000_5c9153c56959bcdb.txt (lines 235-265) for our cells at 1.2 V, from one bench.

    python -m lodechain.char.table5 [--out reports/table5.md] [--build build/table5]

For the reference latch (Fig. 8), LCDNUT, LCTNUT and the kit's sg13g2_dlhq_1: each layout is LVS-checked
and extracted with the same flow (lodechain.extract: kit LVS, then kpex 2.5D RC); the kit cell is
copied out of the kit GDS and its CDL out of the kit CDL into the build folder at run time. Each netlist
then runs the same deck (lodechain.char.latchbench.table5_deck, typ corner: mos_tt, 1.20 V, 25 C).

Columns, as in the paper's Table 5 (line 235 and Eq. (1), line 265):
- Delay: D->Q delay in transparent mode, mean of rise and fall (50 % to 50 %, at the cell pins).
- Power: mean of the dynamic power (4 clock periods at 500 MHz, D toggling each period; transient) and
  the static power (hold mode, both stored values; DC points), of the cell's supply plus the driver
  supply current the cell takes through D and CLK (both parts are listed).
- Area: the layout's boundary (width x row height) and the paper's Eq. (1), the sum of W*L of all
  devices in the cell's CDL (clock inverters included: every cell here makes its own clock complement).
- DPAP: Delay x Power x Area, once with each area.
"""
from __future__ import annotations

import argparse
import datetime
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk

from ..rules import kit_file, layer
from ..extract import extract
from .latchbench import KIT_PINS, OUR_PINS, table5_point

REPO = Path(__file__).resolve().parents[2]
OURS = ("lode_dlatch_ref", "lode_lcdnut", "lode_lctnut")
KIT = "sg13g2_dlhq_1"
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
LABEL = {"lode_dlatch_ref": "Reference (Fig. 8)", "lode_lcdnut": "LCDNUT", "lode_lctnut": "LCTNUT",
         KIT: "kit sg13g2_dlhq_1"}
COMMAND = "python -m lodechain.char.table5 --out reports/table5.md"


def kit_copy(build: Path) -> tuple[Path, Path]:
    """The kit cell's GDS and CDL, copied from the kit into the build folder (never into the repo)."""
    d = build / "kit"
    d.mkdir(parents=True, exist_ok=True)
    lib = gdstk.read_gds(str(kit_file(KIT_GDS)))
    cell = next(c for c in lib.cells if c.name == KIT)
    out = gdstk.Library(unit=1e-6, precision=1e-9)
    for c in [cell, *cell.dependencies(True)]:
        out.add(c)
    gds = d / f"{KIT}.gds"
    out.write_gds(str(gds), timestamp=datetime.datetime(2000, 1, 1))   # same bytes each run: extraction cache hits
    text = kit_file(KIT_CDL).read_text()
    m = re.search(rf"^\.SUBCKT {KIT} .*?^\.ENDS", text, re.S | re.M)
    if not m:
        raise RuntimeError(f"{KIT} not in the kit CDL")
    cdl = d / f"{KIT}.cdl"
    cdl.write_text(m.group(0) + "\n")
    return gds, cdl


def boundary_area(gds: Path, cell: str) -> float:
    """Area of the cell's prBoundary (um^2)."""
    lib = gdstk.read_gds(str(gds))
    c = next(x for x in lib.cells if x.name == cell)
    lay, dt = layer("prBoundary.boundary")
    polys = [p for p in c.polygons if p.layer == lay and p.datatype == dt]
    if len(polys) != 1:
        raise RuntimeError(f"{cell}: expected one prBoundary, found {len(polys)}")
    return abs(polys[0].area())


def eq1_area(cdl: Path, cell: str) -> tuple[float, int]:
    """Eq. (1): sum of W*L over the devices (um^2), and the device count (ng fingers counted once)."""
    total, n = 0.0, 0
    unit = {"u": 1.0, "n": 1e-3}
    for line in cdl.read_text().splitlines():
        t = line.split()
        if not t or t[0][0].upper() != "M":
            continue
        p = {k.lower(): v for k, v in (x.split("=", 1) for x in t if "=" in x)}
        val = lambda s: float(s[:-1]) * unit[s[-1]] if s[-1] in unit else float(s) * 1e6
        m = int(float(p.get("m", 1)))
        total += val(p["w"]) * val(p["l"]) * m
        n += m
    return total, n


def measure(build: Path, jobs: int = 2) -> dict:
    from ..cells import generate
    from ..geometry import write_gds
    build = Path(build)
    items = []
    for name in OURS:
        items.append((name, write_gds(build / "gds" / f"{name}.gds", generate(name)), REPO / "cdl" / f"{name}.cdl",
                      OUR_PINS))
    kg, kc = kit_copy(build)
    items.append((KIT, kg, kc, KIT_PINS))

    def one(it):
        name, gds, cdl, pins = it
        t0 = time.time()
        net = extract(gds, name, build / "pex", schematic=cdl)
        r = table5_point(net, name, pins, build / "bench" / name)
        r["area_layout"] = boundary_area(gds, name)
        r["area_eq1"], r["devices"] = eq1_area(cdl, name)
        r["seconds"] = time.time() - t0
        return name, r

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return dict(ex.map(one, items))


def markdown(res: dict) -> str:
    rows = [OURS[0], KIT, OURS[1], OURS[2]]
    out = ["# Table 5 at 1.2 V: delay, power, area, DPAP",
           "",
           "In the form of Table 5 of `refs/000_5c9153c56959bcdb.txt` (lines 235-265, Eq. (1)); our cells "
           "in IHP SG13G2 at typ (mos_tt, 1.20 V, 25 C), all four from the same bench on layout-extracted "
           "netlists (kit LVS + kpex 2.5D RC). How each column is measured: `lodechain/char/table5.py`, "
           "`lodechain/char/latchbench.py`.",
           "",
           f"Regenerate: `{COMMAND}` (writes this file).",
           "",
           "| Latch | Delay (ps) | Power (uW) | Area, layout (um^2) | Area, Eq. (1) (um^2) "
           "| DPAP, layout (ps*uW*um^2) | DPAP, Eq. (1) (ps*uW*um^2) |",
           "|---|---|---|---|---|---|---|"]
    for n in rows:
        r = res[n]
        d, p = r["delay"] * 1e12, r["power"] * 1e6
        out.append(f"| {LABEL[n]} | {d:.2f} | {p:.3f} | {r['area_layout']:.2f} | {r['area_eq1']:.3f} "
                   f"| {d * p * r['area_layout']:.1f} | {d * p * r['area_eq1']:.3f} |")
    out += ["", "Details (same runs):", "",
            "| Latch | devices | D->Q rise (ps) | D->Q fall (ps) | P dyn cell (uW) | P static cell (nW) "
            "| P dyn via D/CLK drivers (uW) | P static drivers (nW) | cell only (uW) | bench (s) |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for n in rows:
        r = res[n]
        out.append(f"| {LABEL[n]} | {r['devices']} | {r['delay_rise'] * 1e12:.2f} | {r['delay_fall'] * 1e12:.2f} "
                   f"| {r['p_dyn_vdut'] * 1e6:.3f} | {r['p_static_vdut'] * 1e9:.3f} | {r['p_dyn_vdrv'] * 1e6:.3f} "
                   f"| {r['p_static_vdrv'] * 1e9:.3f} | {r['p_cell'] * 1e6:.3f} | {r['seconds']:.0f} |")
    out += ["",
            "Bench: D and CLK (the kit cell's GATE) are driven by kit `sg13g2_buf_1` cells from 50 ps ramps; Q "
            "drives one kit `sg13g2_inv_1` (driver and load subcircuits: the kit's transistor-level spice); "
            "dynamic window 4 x 2 ns; static power from DC points in hold (CLK swept from 1 to 0 with D = the "
            "stored value, both values averaged). Bench (s): extraction + simulation wall time of the row. "
            "Power = cell supply + driver supply (the driver part is the charge "
            "the cell takes through D and CLK; the driver buffers' own leakage is in it and is the same for "
            "every row), each the mean of dynamic and static power. Our latches pass D to Q through a "
            "transmission gate (TG5), so Q's load is charged from D's driver; the kit latch drives Q from its "
            "own output stage. Devices: count in the CDL incl. each cell's clock inverter(s) (for LCTNUT the "
            "paper's 48 plus our NCK inverter).",
            ""]
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=REPO / "reports" / "table5.md")
    ap.add_argument("--build", type=Path, default=REPO / "build" / "table5")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    res = measure(a.build, a.jobs)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(markdown(res))
    for n, r in res.items():
        print(f"{n}: delay {r['delay'] * 1e12:.2f} ps, power {r['power'] * 1e6:.3f} uW, "
              f"area {r['area_layout']:.2f} / {r['area_eq1']:.3f} um^2 ({r['seconds']:.0f} s)")
    print(a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
