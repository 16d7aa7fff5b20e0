"""The block's structural netlist and platform (issue 3): fast checks, each with a damaged copy."""
import importlib.util
import os
import re
import sys
from pathlib import Path

import pytest

from lodechain.cells import CELLS

REPO = Path(__file__).resolve().parents[1]


def _load(name):
    spec = importlib.util.spec_from_file_location(name, REPO / "blocks" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    spec.loader.exec_module(mod)
    return mod


lb = _load("lode_block")
mp = _load("make_platform")


def instances(verilog: str) -> dict[str, str]:
    return dict((i, c) for c, i in re.findall(r"^\s+(lode_\w+)\s+(\w+)\s*\(", verilog, re.M))


def test_committed_netlist_is_regenerated():
    fresh = lb.verilog(lb.build())
    assert fresh == lb.NETLIST.read_text(), "blocks/lode_block.v is stale: make block-netlist"


def test_netlist_uses_every_row_cell():
    used = set(instances(lb.NETLIST.read_text()).values())
    assert lb.row_cells() <= used, sorted(lb.row_cells() - used)
    assert used <= set(CELLS)


def test_damaged_netlist_missing_a_cell_is_caught():
    text = lb.NETLIST.read_text()
    victim = sorted(lb.row_cells())[0]
    damaged = "\n".join(l for l in text.splitlines() if not l.strip().startswith(victim + " "))
    assert victim not in set(instances(damaged).values())
    assert lb.row_cells() - set(instances(damaged).values()) == {victim}


def test_every_net_has_one_driver_and_a_load():
    from lodechain.cells.meta import signal_pins
    v = lb.NETLIST.read_text()
    drivers, loads = {}, {}
    for cell, inst, pins in re.findall(r"^\s+(lode_\w+)\s+(\w+)\s*\((.*)\);", v, re.M):
        ins, outs = signal_pins(cell)
        for p, n in re.findall(r"\.(\w+)\((\w+)\)", pins):
            (drivers if p in outs else loads).setdefault(n, []).append(inst)
    inputs = set(re.findall(r"^\s+input (\w+);", v, re.M))
    outputs = set(re.findall(r"^\s+output (\w+);", v, re.M))
    assert all(len(d) == 1 for d in drivers.values())
    assert set(loads) <= set(drivers) | inputs
    assert set(drivers) <= set(loads) | outputs   # nothing dangles


def test_lane_with_unrouted_input_is_rejected(monkeypatch):
    bad = lb.Lane("bad", "port:x", ("lode_buf_1", ("lode_inv_1", {"B": "clk"})))
    monkeypatch.setattr(lb, "LANES", [bad])
    with pytest.raises(ValueError, match="inputs"):
        lb.build()


def test_lanes_wait_for_their_cells():
    reg = {c: None for c in CELLS if not c.startswith("lode_buf_8")}
    assert all("lode_buf_8" not in lb._cells(l) for l in lb.active_lanes(reg))


KIT_CELLS = re.compile(r"sg13g2_stdcell[^/\s]*\.(?:lib|gds|lef)|\bsg13g2_[a-z0-9]+_\d")


def test_platform_lists_no_kit_cell(tmp_path):
    """The platform may read the kit's tech LEF, but no kit cell library (LEF, GDS, Liberty) or cell."""
    cfg = mp.config_mk(tmp_path, tmp_path / "x.gds", tmp_path / "x.lef")
    assert not KIT_CELLS.findall(cfg)
    for v in ("TYP_LIB_FILES", "SLOW_LIB_FILES", "LIB_FILES"):
        assert re.search(rf"^export {v} = \$\((ADDITIONAL_\w+|TYP_LIB_FILES)\)$", cfg, re.M), v
    # damaged copy: a platform that also loads the kit Liberty is caught by the same test
    bad = cfg.replace("export TYP_LIB_FILES = $(ADDITIONAL_TYP_LIBS)",
                      "export TYP_LIB_FILES = $(ORFS_IHP)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(ADDITIONAL_TYP_LIBS)")
    assert KIT_CELLS.findall(bad)


def _lef_with_vddh(y0=0.53, y1=0.73, other_m3=None):
    other = f"  OBS\n    LAYER Metal3 ;\n      RECT {other_m3} ;\n  END\n" if other_m3 else ""
    return f"""SITE LodeSite
  SIZE 0.48 BY 6.30 ;
END LodeSite
MACRO ls
  SIZE 4.800 BY 6.300 ;
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 {y0:.3f} 4.800 {y1:.3f} ;
    END
  END VDDH
END ls
MACRO logic
  SIZE 1.920 BY 6.300 ;
{other}END logic
"""


def test_vddh_strap_from_the_cells_and_its_damaged_copies():
    mates = {"logic"}     # a cell allowed in VDDH rows (as taps and fills are)
    assert mp.vddh_strap(_lef_with_vddh()) == (0.63, 0.2)
    assert mp.vddh_conflicts(_lef_with_vddh(), (0.63, 0.2), mates) == []
    # damaged: a row mate with Metal3 where the strap runs
    assert mp.vddh_conflicts(_lef_with_vddh(other_m3="0.500 0.800 0.900 1.000"), (0.63, 0.2), mates) == ["logic"]
    # the same cell kept out of VDDH rows (placement blockage) may use its Metal3
    assert mp.vddh_conflicts(_lef_with_vddh(other_m3="0.500 0.800 0.900 1.000"), (0.63, 0.2), set()) == []
    # damaged: a VDDH bar that does not span its cell
    with pytest.raises(ValueError, match="does not span"):
        mp.vddh_strap(_lef_with_vddh().replace("RECT 0.000 0.530 4.800", "RECT 0.480 0.530 4.800"))
    pdn = mp.pdn_tcl((0.63, 0.2))
    # one strap per VDDH row, at the bar's height above each row that holds a VDDH cell
    assert "-number_of_straps 1" in pdn and "+ 0.63}" in pdn and "findMTerm VDDH" in pdn
    assert "VDDH" not in mp.pdn_tcl(None)


def test_tap_columns_leave_room_for_the_widest_cell():
    text = (REPO / "views" / "lef" / "lode.lef").read_text()
    sizes = {n: m["size"][0] for n, m in mp.parse_lef(text).items() if n}
    d = mp.tap_distance(text)
    assert d >= max(sizes.values()) + sizes[mp.TAP_CELL]
    # damaged: a wider cell in the LEF moves the columns apart
    wide = text.replace("SIZE 53.280 BY", "SIZE 80.160 BY")
    assert wide != text and mp.tap_distance(wide) > d
    assert f"-distance {d}" in mp.tapcell_tcl(False, d)


def test_committed_lef_cells_keep_clear_of_the_vddh_strap():
    text = (REPO / "views" / "lef" / "lode.lef").read_text()
    strap = mp.vddh_strap(text)
    assert strap is None or mp.vddh_conflicts(text, strap, {mp.TAP_CELL, *mp.FILL_CELLS}) == []


FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
SEED_SET = re.compile(r"^\s*(?:export\s+|override\s+)*OR_(?:SEED|K)\s*[:?+!]?=", re.M)


def orfs_seed_uses(flow: Path) -> list[tuple[str, str]]:
    """(file, line) of every line of the ORFS flow scripts and Makefile that names OR_SEED or OR_K."""
    files = [flow / "Makefile", *sorted(p for p in (flow / "scripts").rglob("*") if p.is_file())]
    return [(str(f.relative_to(flow)), ln.strip()) for f in files
            for ln in f.read_text(errors="replace").splitlines() if re.search(r"\bOR_(SEED|K)\b", ln)]


def test_detailed_route_keeps_its_fixed_seed(tmp_path):
    """Fixed seeds (issue 11). The only randomness ORFS exposes is the detailed router's net reordering:
    $FLOW_HOME/scripts/detail_route.tcl:20-21 passes -or_seed / -or_k only when OR_SEED / OR_K are set;
    unset, OpenROAD keeps its fixed default (OR_SEED -1, OR_K 0: no reordering). Nothing of ours sets them,
    and blocks/config.mk unexports them so that a caller's environment cannot either."""
    assert orfs_seed_uses(FLOW_HOME) == [
        ("scripts/detail_route.tcl", "append_env_var additional_args OR_SEED -or_seed 1"),
        ("scripts/detail_route.tcl", "append_env_var additional_args OR_K -or_k 1")]
    config = (REPO / "blocks" / "config.mk").read_text()
    ours = [config, (REPO / "blocks" / "block.mk").read_text(),
            mp.config_mk(tmp_path, tmp_path / "x.gds", tmp_path / "x.lef")]
    assert not any(SEED_SET.search(t) for t in ours)
    assert re.search(r"^unexport OR_SEED OR_K\s*$", config, re.M)
    # damaged copy: a config that sets a seed is caught
    assert SEED_SET.search(config + "export OR_SEED = 42\n")
