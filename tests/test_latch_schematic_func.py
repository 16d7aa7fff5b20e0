"""Schematic-level functional proof of the hand CDL (issue 5), ngspice + kit models, tt and ss.

Latches: transparent while CLK=1, hold while CLK=0, both values (lodechain/seu/bench.py sequence).
Flip-flop: captures D at the rising edge of CLK only. C-elements: truth sequence; the clock-gated ones
do not drive Y while CLK=1. Sizing goal (docs/latches.md): D-to-Q <= 50 ps (tt) / 70 ps (ss) with a
unit-inverter driver and 4 fF, and no static fight (mean supply current < 1 uA in hold and transparent).
Each check has a damaged copy it must catch. All simulations of this module run in parallel once.
"""
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from lodechain.seu import bench

CDL = Path(__file__).resolve().parents[1] / "cdl"
LATCHES = ["lode_lcdnut", "lode_lctnut", "lode_dlatch_ref"]
CELEMS = ["lode_cel2", "lode_cel3", "lode_celcg2", "lode_celcg3"]
CORNERS = ["tt", "ss"]
DQ_MAX = {"tt": 50e-12, "ss": 70e-12}
LEAK_MAX = 1e-6


def _swap_d_clk(text: str) -> str:
    out = []
    for ln in text.splitlines():
        if ln.startswith("M"):
            t = ln.split()
            t[1:5] = [{"D": "CLK", "CLK": "D"}.get(x, x) for x in t[1:5]]
            ln = " ".join(t)
        out.append(ln)
    return "\n".join(out) + "\n"


def _damaged(tmp: Path) -> dict[str, Path]:
    d = {}
    lct = (CDL / "lode_lctnut.cdl").read_text()
    d["latch_d_clk_swapped"] = tmp / "lctnut_swap.cdl"
    d["latch_d_clk_swapped"].write_text(_swap_d_clk(lct))
    ff = (CDL / "lode_dff_lctnut.cdl").read_text()
    # master clocked like the slave: both transparent together, the FF becomes a latch
    lines = []
    for ln in ff.splitlines():
        if ln.startswith("M") and ln.split()[0].endswith("_M"):
            t = ln.split()
            t[1:5] = [{"CLK": "NCK", "NCK": "CLK"}.get(x, x) for x in t[1:5]]
            ln = " ".join(t)
        lines.append(ln)
    d["ff_master_clock_swapped"] = tmp / "ff_bad.cdl"
    d["ff_master_clock_swapped"].write_text("\n".join(lines) + "\n")
    cg = (CDL / "lode_celcg2.cdl").read_text().replace("MPC Y CLK yc", "MPC Y VSS yc").replace(
        "MNC Y NCK yd", "MNC Y VDD yd")
    d["celcg_not_gated"] = tmp / "celcg2_bad.cdl"
    d["celcg_not_gated"].write_text(cg)
    d["tg5_weak"] = tmp / "lctnut_tg5.cdl"
    d["tg5_weak"].write_text(lct.replace("MNT5 Q CLK D VSS sg13_lv_nmos w=0.74u", "MNT5 Q CLK D VSS sg13_lv_nmos w=0.15u")
                             .replace("MPT5 Q NCK D VDD sg13_lv_pmos w=1.12u", "MPT5 Q NCK D VDD sg13_lv_pmos w=0.15u"))
    d["static_fight"] = tmp / "lctnut_fight.cdl"
    d["static_fight"].write_text(lct.replace("MNI1 I2 I3 VSS", "MNI1 I2 VDD VSS"))
    return d


def _dq(path, corner):
    try:
        return bench.d_to_q(path, corner)
    except Exception as e:  # a failed measurement (Q never crosses) counts as infinitely slow
        return (float("inf"), float("inf"))


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    dmg = _damaged(tmp_path_factory.mktemp("damaged"))
    jobs = {}
    # the CPUs this run may use (taskset), not the machine's: os.cpu_count() puts 8 ngspice runs on 2 cores
    with ProcessPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as ex:
        for c in LATCHES:
            for k in CORNERS:
                jobs[("func", c, k)] = ex.submit(bench.check_functional, CDL / f"{c}.cdl", k)
                jobs[("dq", c, k)] = ex.submit(_dq, CDL / f"{c}.cdl", k)
                jobs[("leak", c, k)] = ex.submit(bench.supply_leak, CDL / f"{c}.cdl", k)
        for k in CORNERS:
            jobs[("func", "lode_dff_lctnut", k)] = ex.submit(bench.check_functional, CDL / "lode_dff_lctnut.cdl", k, True)
            jobs[("leak", "lode_dff_lctnut", k)] = ex.submit(bench.supply_leak, CDL / "lode_dff_lctnut.cdl", k)
            for c in CELEMS:
                jobs[("cel", c, k)] = ex.submit(bench.check_celement, CDL / f"{c}.cdl", k)
        jobs[("func", "damaged_swap", "tt")] = ex.submit(bench.check_functional, dmg["latch_d_clk_swapped"], "tt")
        jobs[("func", "damaged_ff", "tt")] = ex.submit(bench.check_functional, dmg["ff_master_clock_swapped"], "tt", True)
        jobs[("cel", "damaged_cg", "tt")] = ex.submit(bench.check_celement, dmg["celcg_not_gated"], "tt")
        jobs[("dq", "damaged_tg5", "tt")] = ex.submit(_dq, dmg["tg5_weak"], "tt")
        jobs[("leak", "damaged_fight", "tt")] = ex.submit(bench.supply_leak, dmg["static_fight"], "tt")
        return {k: f.result() for k, f in jobs.items()}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", LATCHES + ["lode_dff_lctnut"])
def test_functional(results, cell, corner):
    assert results[("func", cell, corner)] == []


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELEMS)
def test_celement(results, cell, corner):
    assert results[("cel", cell, corner)] == []


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", LATCHES)
def test_sizing_goal_delay(results, cell, corner):
    tr, tf = results[("dq", cell, corner)]
    assert max(tr, tf) <= DQ_MAX[corner], (tr, tf)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", LATCHES + ["lode_dff_lctnut"])
def test_no_static_fight(results, cell, corner):
    assert max(results[("leak", cell, corner)].values()) < LEAK_MAX


def test_damaged_copies_caught(results):
    assert results[("func", "damaged_swap", "tt")], "D/CLK swap not caught"
    assert results[("func", "damaged_ff", "tt")], "FF with both latches on one phase not caught"
    assert results[("cel", "damaged_cg", "tt")], "ungated C-element not caught"
    assert max(results[("dq", "damaged_tg5", "tt")]) > DQ_MAX["tt"], "weak TG5 not caught"
    assert max(results[("leak", "damaged_fight", "tt")].values()) > LEAK_MAX, "static fight not caught"
