"""The block's structural netlist and platform (issue 3): fast checks, each with a damaged copy."""
import importlib.util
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
