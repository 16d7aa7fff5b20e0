"""Kit LVS of the issue-5 latch layouts against their hand CDL, and the damaged copy issue 5 asks for:
D and CLK swapped in a latch's schematic must make the kit LVS fail. (Every cell's plain LVS also runs in
test_foundation_lvs.py; here the good and the damaged run side by side.)"""
from __future__ import annotations

from lodechain.extract import kit_lvs

from conftest import BUILD, PEX, ROOT, parallel

CDL = ROOT / "cdl"


def swap_d_clk(text: str) -> str:
    """The schematic with nets D and CLK exchanged on every device (pins keep their names)."""
    out = []
    for ln in text.splitlines():
        if ln[:1].upper() == "M":
            t = ln.split()
            t[1:5] = [{"D": "CLK", "CLK": "D"}.get(x, x) for x in t[1:5]]
            ln = " ".join(t)
        out.append(ln)
    return "\n".join(out) + "\n"


def test_lvs_passes_and_catches_d_clk_swapped(gds):
    d = BUILD / "latch_lvs"
    d.mkdir(parents=True, exist_ok=True)
    runs = []
    for name in ("lode_lctnut", "lode_dlatch_ref"):
        bad = d / f"{name}_d_clk_swapped.cdl"
        bad.write_text(swap_d_clk((CDL / f"{name}.cdl").read_text()))
        assert bad.read_text() != (CDL / f"{name}.cdl").read_text()
        runs += [(name, "good", CDL / f"{name}.cdl"), (name, "swapped", bad)]
    res = parallel(lambda r: (r[0], r[1], kit_lvs(gds[r[0]], r[0], PEX, r[2]).match), runs)
    for name, kind, match in res:
        assert match == (kind == "good"), f"{name} {kind}: LVS {'matched' if match else 'failed'}"
