"""Level shifters after extraction (kit LVS gate, kpex 2.5D RC), at the typ and slow corners:
static current and output levels in both states, switching over the whole VDD x VDDH grid, output swing,
DC transfer, duty-cycle distortion through an up/down pair, switching over the supply grid at every model
section (tt, ss, ff, sf, fs) at -40 C and 125 C; and the damaged copies each check catches:
MP1's gate cut (LVS and function), pull-downs too weak (sweep), MN1's gate on VSS (transfer), output PMOS on the wrong supply
(swing), keepers too weak (duty cycle)."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb
import pytest

import lodechain.cells.shifters as S
from lodechain.extract import extract, subckt_ports
from lodechain.checks.kit import run_lvs
from lodechain.rules import layer
from lodechain.template import template
from lodechain.views import ls_char as L

from conftest import BUILD, PEX, ROOT, parallel

OUT = BUILD / "ls"
CELLS = ["lode_lsup_1", "lode_lsup_2", "lode_lsdn_1", "lode_lsdn_2"]
CORNERS = ["typ", "slow"]
STATIC_MAX = 10e-9     # A per supply in either state: leakage only (measured: below 0.5 nA at slow, 125 C)
DCD_MAX_PCT = 10.0     # % of the 10 ns period through lsup_d -> lsdn_d (measured: 5-8 %)
LS = CELLS


@pytest.fixture(scope="module")
def cells():
    """Only the level-shifter cells, generated here (not every registered cell)."""
    from lodechain.cells import generate
    return {n: generate(n) for n in LS}


@pytest.fixture(scope="module")
def gds(cells):
    from lodechain.geometry import write_gds
    return {n: write_gds(BUILD / "ls" / "gds" / f"{n}.gds", c) for n, c in cells.items()}


@pytest.fixture(scope="module")
def duts(gds):
    return dict(parallel(lambda n: (n, L.dut(n, gds[n].parent, PEX)), CELLS))


def edited(d: L.Dut, tag: str, fn) -> L.Dut:
    """A damaged copy of an extracted netlist: every device line passed through fn."""
    p = OUT / "damaged" / f"{d.cell}_{tag}.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text("".join(fn(l) if l.startswith("X") else l for l in d.netlist.read_text().splitlines(True)))
    return L.Dut(d.cell, p, d.ports)


def spice_w(um: float) -> str:
    return f"w={um * 1e-6:.4g}"          # as kpex prints it, e.g. w=2.6e-06


def weak_pulldowns(d):      # MN1/MN2 -> 0.3 um: they no longer win against the keepers
    return edited(d, "weak_pd", lambda l: l.replace(f"sg13_hv_nmos {spice_w(S.WN_PULL)}", "sg13_hv_nmos w=3e-07"))


def out_pmos_on_vdd(d):     # MP3's source on VDD instead of VDDH
    def fn(l):
        t = l.split()
        if "sg13_hv_pmos" in t and spice_w(S.WP_OUT) in t:
            t[3] = "VDD"
            return " ".join(t) + "\n"
        return l
    return edited(d, "out_vdd", fn)


def mn1_gate_on_vss(d):     # MN1's gate (A) tied to VSS: N1 is never pulled down, X cannot follow A
    def fn(l):
        t = l.split()
        if "sg13_hv_nmos" in t and t[2].startswith("A."):
            t[2] = "VSS"
            return " ".join(t) + "\n"
        return l
    return edited(d, "mn1_vss", fn)


def weak_keepers(d):        # MP1/MP2 L -> 3 um: N1 rises slowly, X falls late
    keep = f"{spice_w(S.WP_KEEP)} l={S.LP_KEEP * 1e-6:.4g}"
    return edited(d, "weak_keep", lambda l: l.replace(keep, f"{spice_w(S.WP_KEEP)} l=3e-06"))


# ---------------------------------------------------------------- MP1's gate cut (LVS and function)
@pytest.fixture(scope="module")
def cut_gds(gds, cells):
    """lode_lsup_1 with the GatPoly of MP1 (gate N2) cut between its Activ and its gate bar."""
    m = cells["lode_lsup_1"].marks
    g, a = m["mp1_gate"], m["mp1_act"]
    ly = kdb.Layout()
    ly.read(str(gds["lode_lsup_1"]))
    top = ly.cell("lode_lsup_1")
    li = ly.find_layer(*layer("GatPoly"))
    u = 1 / ly.dbu
    cut = kdb.Box(round((g.x0 - 0.05) * u), round((a.y1 + 0.03) * u), round((g.x1 + 0.05) * u),
                  round((a.y1 + template().bar_gap - 0.03) * u))
    r = kdb.Region(top.shapes(li)) - kdb.Region(cut)
    top.shapes(li).clear()
    top.shapes(li).insert(r)
    bad = OUT / "damaged" / "cut" / "lode_lsup_1.gds"
    bad.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(bad))
    return bad


def test_lvs_catches_the_cut_cross_coupled_gate(cut_gds):
    assert not run_lvs(cut_gds, ROOT / "cdl" / "lode_lsup_1.cdl", OUT / "lvs" / "damaged_cut").match


def static_problems(cell: str, corner: str, st) -> list[str]:
    """Both states: X at its rail within the swing margin, each supply's current below STATIC_MAX."""
    from lodechain.char.spice import CORNERS as C
    _, vo = L.swings(cell, C[corner].vdd, L.VDDH[corner])
    out = []
    for a, ivdd, ivddh, x in st:
        want = vo if a else 0.0
        if abs(x - want) > L.SWING_MARGIN * vo:
            out.append(f"A={a}: X = {x:.4g} V, not {want:g} V")
        for s, i in (("VDD", ivdd), ("VDDH", ivddh)):
            if abs(i) > STATIC_MAX:
                out.append(f"A={a}: static I({s}) = {i:.3g} A")
    return out


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_static_current_and_levels(duts, cell, corner):
    st = L.simulate_ls_dc(duts[cell], corner, OUT / "run" / corner / cell / "dc")
    assert static_problems(cell, corner, st) == []


def test_function_check_catches_the_cut_gate(cut_gds):
    """The cut layout, extracted without the LVS gate (kpex's own deck): MP1's floating gate leaves a
    static path from VDDH (the keeper stays on against MN1)."""
    net = extract(cut_gds, "lode_lsup_1", OUT / "damaged" / "pex", lvs=False)
    d = L.Dut("lode_lsup_1", net, subckt_ports(net, "lode_lsup_1"))
    st = L.simulate_ls_dc(d, "typ", OUT / "damaged" / "run" / "cut_dc")
    assert static_problems("lode_lsup_1", "typ", st)


# ---------------------------------------------------------------- supply sweep, swing, transfer
def sweep_problems(sw) -> list[str]:
    return [f"VDD {g['vdd']} VDDH {g['vddh']}" for g in sw if not g["switches"]]


def swing_problems(sw) -> list[str]:
    m = L.SWING_MARGIN
    out = []
    for g in sw:
        hi, lo, vo = g["v_high"], g["v_low"], g["v_out"]
        if hi is None or lo is None or hi < (1 - m) * vo or lo > m * vo:
            out.append(f"VDD {g['vdd']} VDDH {g['vddh']}: X {lo}..{hi} V of 0..{vo} V")
    return out


@pytest.fixture(scope="module")
def sweeps(duts):
    jobs = [(c, k) for c in CELLS for k in CORNERS]
    return dict(parallel(lambda ck: (ck, L.simulate_sweep(duts[ck[0]], ck[1], OUT / "run" / ck[1] / ck[0] / "sweep")),
                         jobs))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_switches_over_the_supply_grid(sweeps, cell, corner):
    sw = sweeps[(cell, corner)]
    assert len(sw) == len(L.SWEEP_VDD) * len(L.SWEEP_VDDH)
    assert sweep_problems(sw) == []


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_output_swing_is_rail_to_rail(sweeps, cell, corner):
    assert swing_problems(sweeps[(cell, corner)]) == []


@pytest.fixture(scope="module")
def corner_sweeps(duts):
    """The supply grid at every model section (tt, ss, ff, sf, fs) at -40 C and 125 C (ls_char.model_corners)."""
    jobs = [(c, mc) for c in CELLS for mc in L.model_corners()]
    return dict(parallel(lambda j: ((j[0], j[1].name), L.simulate_sweep(
        duts[j[0]], j[1], OUT / "run" / "grid" / j[1].name / j[0])), jobs))


@pytest.mark.parametrize("cell", CELLS)
def test_switches_at_every_model_corner(corner_sweeps, cell):
    """Issue 7: the cells switch at every corner with VDD 1.08..1.32 V and VDDH 3.0..3.6 V (extracted)."""
    bad = {n: sweep_problems(sw) + swing_problems(sw) for (c, n), sw in corner_sweeps.items() if c == cell}
    assert len(bad) == len(L.MODEL_SECTIONS) * len(L.GRID_TEMPS)
    assert {n: p for n, p in bad.items() if p} == {}


def test_sweep_catches_weak_pulldowns(duts):
    sw = L.simulate_sweep(weak_pulldowns(duts["lode_lsup_1"]), "slow", OUT / "damaged" / "run" / "weak_pd_sweep")
    assert sweep_problems(sw)


def test_swing_catches_the_output_stage_on_vdd(duts):
    sw = L.simulate_sweep(out_pmos_on_vdd(duts["lode_lsup_1"]), "typ", OUT / "damaged" / "run" / "out_vdd_sweep")
    assert swing_problems(sw)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_dc_transfer(duts, cell, corner):
    t = L.simulate_transfer(duts[cell], corner, OUT / "run" / corner / cell / "transfer")
    assert L.transfer_ok(t), t


def test_transfer_catches_mn1_gate_on_vss(duts):
    t = L.simulate_transfer(mn1_gate_on_vss(duts["lode_lsup_1"]), "typ", OUT / "damaged" / "run" / "mn1_vss_tr")
    assert not L.transfer_ok(t), t


# ---------------------------------------------------------------- duty-cycle distortion through up -> down
def dcd_ok(r) -> bool:
    return abs(r["dcd_pct"]) <= DCD_MAX_PCT


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("drive", [1, 2])
def test_duty_cycle_through_an_up_down_pair(duts, drive, corner):
    r = L.simulate_dcd(duts[f"lode_lsup_{drive}"], duts[f"lode_lsdn_{drive}"], corner,
                       OUT / "run" / corner / f"dcd_{drive}")
    assert dcd_ok(r), r


def test_duty_cycle_check_catches_weak_keepers(duts):
    r = L.simulate_dcd(weak_keepers(duts["lode_lsup_1"]), duts["lode_lsdn_1"], "typ",
                       OUT / "damaged" / "run" / "weak_keep_dcd")
    assert not dcd_ok(r), r
