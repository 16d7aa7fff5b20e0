"""The routed block (issue 3): the ORFS flow on our platform, then its checks (OpenSTA at typ and slow,
detailed-routing violations, cells used, tracks, kit DRC, kit LVS), each shown to catch a damaged copy.

The flow runs once per session into <test build>/block (`make -f blocks/block.mk block-flow`); the
Liberty files are the committed views/lib ones.
"""
import importlib.util
import re
import sys
from pathlib import Path

import pytest

from lodechain.jobs import run_tool, usable_cores

REPO = Path(__file__).resolve().parents[1]
from conftest import BUILD  # noqa: E402

BLOCK_DIR = BUILD / "block"
LIB = REPO / "views" / "lib"
# the library's Liberty per corner, plus the level shifters' (two supplies)
TYP = [LIB / "lode_typ_1p20V_25C.lib", *sorted(LIB.glob("lode_ls_typ_*.lib"))]
SLOW = [LIB / "lode_slow_1p08V_125C.lib", *sorted(LIB.glob("lode_ls_slow_*.lib"))]
RESULTS = BLOCK_DIR / "orfs" / "results" / "ihp-sg13g2" / "lode_block" / "base"
LOGS = BLOCK_DIR / "orfs" / "logs" / "ihp-sg13g2" / "lode_block" / "base"

spec = importlib.util.spec_from_file_location("check_block", REPO / "blocks" / "check_block.py")
cb = importlib.util.module_from_spec(spec)
sys.modules["check_block"] = cb
spec.loader.exec_module(cb)


@pytest.fixture(scope="module")
def flow():
    assert all(p.exists() for p in TYP + SLOW), "the block needs views/lib/lode_{typ,slow}_*.lib (issue 4)"
    p = run_tool(["make", "-f", "blocks/block.mk", "block-flow", f"BLOCK_DIR={BLOCK_DIR}",
                  f"NUM_CORES={usable_cores()}", f"PY={sys.executable}"], cwd=REPO, capture_output=True, text=True)
    (BLOCK_DIR / "flow.log").write_text(p.stdout + p.stderr)
    assert p.returncode == 0, f"block flow failed, see {BLOCK_DIR / 'flow.log'}:\n{p.stdout[-3000:]}{p.stderr[-2000:]}"
    return RESULTS


@pytest.fixture(scope="module")
def report(flow):
    return cb.check(flow, LOGS, BLOCK_DIR / "checks", TYP, SLOW, REPO / "views" / "lef" / "lode.lef")


def test_block_checks_pass(report):
    assert report["fails"] == [], report["fails"]
    assert report["drt_violations"] == 0 and report["drc"]["clean"] and report["lvs"]["match"]
    for corner in ("typ", "slow"):
        assert report["sta"][corner]["problems"] == []


def test_damaged_route_log_is_caught(flow, tmp_path):
    log = tmp_path / "5_2_route.log"
    text = (LOGS / "5_2_route.log").read_text()
    assert cb.drt_violations(LOGS / "5_2_route.log") == 0
    log.write_text(text + "\n[INFO DRT-0199]   Number of violations = 3.\n")
    assert cb.drt_violations(log) == 3
    log.write_text(re.sub(r"Number of violations = \d+", "", text))
    with pytest.raises(cb.CheckError):
        cb.drt_violations(log)


def test_damaged_def_cells_and_tracks_are_caught(flow, tmp_path):
    text = (flow / "6_final.def").read_text()
    masters = cb.def_masters(flow / "6_final.def")
    assert cb.cell_usage_errors(masters) == []
    victim = "lode_fill_1"
    bad = tmp_path / "cells.def"
    bad.write_text(re.sub(rf"(\s-\s+\S+\s+){victim}\b", r"\1lode_fill_2", text))
    assert any(victim in e for e in cb.cell_usage_errors(cb.def_masters(bad)))
    kit = tmp_path / "kit.def"
    kit.write_text(re.sub(r"(\s-\s+\S+\s+)lode_inv_1\b", r"\1sg13g2_inv_1", text, count=1))
    assert any("sg13g2_inv_1" in e for e in cb.cell_usage_errors(cb.def_masters(kit)))
    assert cb.track_errors(flow / "6_final.def") == []
    m = re.search(r"^TRACKS X (\d+) DO (\d+) STEP (\d+) LAYER Metal2", text, re.M)
    shifted = tmp_path / "tracks.def"
    shifted.write_text(text.replace(m.group(0), f"TRACKS X {int(m.group(1)) - int(m.group(3)) // 2} DO {m.group(2)} "
                                                  f"STEP {m.group(3)} LAYER Metal2"))
    assert any("Metal2" in e for e in cb.track_errors(shifted))


def test_damaged_sta_inputs_are_caught(flow, tmp_path):
    # an output without its output delay: unconstrained endpoint
    sdc = tmp_path / "bad.sdc"
    lines = (flow / "6_final.sdc").read_text().splitlines()
    out = next(l for l in lines if l.startswith("set_output_delay"))
    sdc.write_text("\n".join(l for l in lines if l != out) + "\n")
    r = cb.run_sta(TYP, flow / "6_final.v", sdc, flow / "6_final.spef", tmp_path, "typ_bad_sdc")
    assert any("unconstrained" in p or "output_delay" in p for p in r["problems"]), r["problems"]
    # a Liberty with the timing arcs of one used cell removed: the path through it is lost
    lib = TYP[0].read_text()
    cell = "lode_inv_2"
    start = lib.index(f"cell ({cell})") if f"cell ({cell})" in lib else lib.index(f'cell ("{cell}")')
    end = lib.index("\n  cell (", start + 1) if "\n  cell (" in lib[start + 1:] else len(lib)
    body = lib[start:end]
    stripped, n = re.subn(r"\n\s*timing\s*\(\s*\)\s*\{.*?\n\s{6}\}", "", body, flags=re.S)
    assert n > 0, "could not find the timing groups of the victim cell"
    bad_lib = tmp_path / "bad.lib"
    bad_lib.write_text(lib[:start] + stripped + lib[end:])
    r = cb.run_sta([bad_lib, *TYP[1:]], flow / "6_final.v", flow / "6_final.sdc", flow / "6_final.spef", tmp_path, "typ_bad_lib")
    assert r["problems"], "an arc-less cell on a timed path went unnoticed"


def test_damaged_gds_is_caught_by_kit_drc(report, flow, tmp_path):
    import klayout.db as kdb
    from lodechain.checks.kit import run_drc
    from lodechain.rules import layer, rule
    ly = kdb.Layout()
    ly.read(str(flow / "6_final.gds"))
    top = ly.cell(cb.TOP)
    # two Metal1 bars closer than M1.b in an empty corner of the die
    m1 = ly.layer(*layer("Metal1"))
    w, s = round(rule("M1_a") * 2 / ly.dbu), round(rule("M1_b") / 2 / ly.dbu)
    top.shapes(m1).insert(kdb.Box(500, 500, 500 + w, 2500))
    top.shapes(m1).insert(kdb.Box(500 + w + s, 500, 500 + 2 * w + s, 2500))
    bad = tmp_path / "bad.gds"
    ly.write(str(bad))
    res = run_drc(bad, tmp_path / "drc", topcell=cb.TOP)
    assert res.errors.get("M1.b", 0) >= 1, res.errors


def test_damaged_netlist_is_caught_by_kit_lvs(report, flow, tmp_path):
    from lodechain.checks.kit import run_lvs
    cdl = BLOCK_DIR / "checks" / "lvs_netlist" / f"{cb.TOP}.cdl"
    text = cdl.read_text()
    # swap the input and output nets of the first inverter instance of the block
    m = re.search(r"^(X\S+) (\S+) (\S+) (VDD VSS lode_inv_\d)$", text, re.M)
    assert m, "no inverter instance line in the block CDL"
    bad = tmp_path / "bad.cdl"
    bad.write_text(text.replace(m.group(0), f"{m.group(1)} {m.group(3)} {m.group(2)} {m.group(4)}", 1))
    assert not run_lvs(flow / "6_final.gds", bad, tmp_path / "lvs", topcell=cb.TOP, deep=True).match
