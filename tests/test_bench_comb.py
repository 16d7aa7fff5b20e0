"""Issue 12: the independent bench (tests/bench/comb.py, nothing from lodechain.char) re-measures every
combinational cell, tie, tap and fill of the committed Liberty at typ and slow on the kpex netlists, in every
side-input state, and agrees with it within comb.Tols. Damaged copies of the Liberty (each entry kind just past
its tolerance, a factor 2, swapped rise/fall tables, a swapped timing_sense, a best case given for the worst,
a missing state) must fail, beside their twins just inside the tolerance that pass."""
from __future__ import annotations

import copy
import re
from pathlib import Path

import pytest

from bench import comb, libview
from lodechain.extract import extract
from lodechain.views.libparse import Group

from conftest import PEX, ROOT, parallel

LIBS = {"typ": ROOT / "views/lib/lode_typ_1p20V_25C.lib", "slow": ROOT / "views/lib/lode_slow_1p08V_125C.lib"}
SEQ_GROUPS = ("latch", "ff", "statetable")


def bench_cells(lib: Group) -> list[str]:
    """Every cell without a sequential group (latches, flip-flops and C-elements have benches of their own)."""
    return sorted(c.name for c in lib.groups("cell") if not any(c.groups(k) for k in SEQ_GROUPS))


@pytest.fixture(scope="module")
def libs():
    return {c: libview.read(p) for c, p in LIBS.items()}


@pytest.fixture(scope="module")
def measured(libs, gds_dir, tmp_path_factory):
    """(corner, cell) -> (transient measurements, DC states), every cell at both corners, on the CPUs we have."""
    run_dir = tmp_path_factory.mktemp("bench_comb")
    jobs = [(corner, c) for corner in LIBS for c in bench_cells(libs[corner])]

    def one(job):
        corner, c = job
        lib = libs[corner]
        cell = lib.group("cell", c)
        net = extract(gds_dir / f"{c}.gds", c, PEX, lvs=cell.attr("dont_use") != "true")
        ins, _ = libview.inputs_outputs(cell)
        tran = comb.measure_tran(lib, cell, net, corner, run_dir) if ins else {}
        return job, (tran, comb.measure_dc(cell, net, corner, run_dir))
    return dict(parallel(one, jobs))


def test_bench_covers_the_library(libs):
    names = bench_cells(libs["typ"])
    assert names == bench_cells(libs["slow"])
    for must in ("lode_inv_1", "lode_mux2_1", "lode_xor2_1", "lode_aoi21_1", "lode_tiehi", "lode_fill_1", "lode_tap"):
        assert must in names


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_committed_liberty_agrees_with_the_bench(libs, measured, corner):
    lib = libs[corner]
    bad = []
    for c in bench_cells(lib):
        tran, dc = measured[(corner, c)]
        bad += comb.compare(lib, lib.group("cell", c), tran, dc)
    assert not bad, f"{len(bad)} Liberty entries differ from the independent bench ({corner}):\n" + "\n".join(bad)


# ---- damaged copies: each must fail, its twin inside the tolerance must pass -------------------------------

def _check(lib: Group, cell: str, measured, corner="typ") -> list[str]:
    tran, dc = measured[(corner, cell)]
    return comb.compare(lib, lib.group("cell", cell), tran, dc)


def _timing(lib, cell, related, when=None, kind="timing"):
    out = lib.group("cell", cell).groups("pin")
    for p in out:
        for g in p.groups(kind):
            if g.attr("related_pin") == related and (when is None or g.attr("when") == when):
                return g
    raise KeyError((cell, related, when))


def _scale(g: Group, table: str, factor: float, point=(0, 0)):
    t = g.group(table)
    rows = [[float(x) for x in r.split(",")] for r in t.complex["values"][0]]
    rows[point[0]][point[1]] *= factor
    t.complex["values"][0] = [", ".join(repr(float(x)) for x in r) for r in rows]


def _measured_at(g: Group, table: str, point=(0, 0)) -> float:
    i1, i2, rows = g.table(table)
    return rows[point[0]][point[1]]


@pytest.mark.parametrize("table, kind", [("cell_rise", "delay"), ("cell_fall", "delay"),
                                         ("rise_transition", "transition"), ("fall_transition", "transition")])
@pytest.mark.parametrize("sign", [+1, -1])
def test_timing_value_just_past_the_tolerance_fails_just_inside_passes(libs, measured, table, kind, sign):
    """lode_inv_1 A->Y at the slowest slew and smallest load (values > 20 x the absolute floor, so the relative
    tolerance decides): Liberty value moved to the measured value x (1 +- (tol + 1 %)) fails, x (1 +- (tol - 1 %))
    passes."""
    rel = getattr(comb.Tols(), kind)[0]
    lib = libs["typ"]
    cell, pt = "lode_inv_1", (6, 0)
    tran, _ = measured[("typ", cell)]
    (it, m), = [(it, m) for it, m in tran.items() if it.out and it.point[0] == 2.5074 and it.point[1] == 0.001]
    meas = getattr(m, kind)["rise" if "rise" in table else "fall"]
    assert meas > 20 * getattr(comb.Tols(), kind)[1]
    for off, fails in ((rel + 0.01, True), (rel - 0.01, False)):
        damaged = copy.deepcopy(lib)
        g = _timing(damaged, cell, "A")
        lib_v = _measured_at(g, table, pt)
        _scale(g, table, meas * (1 + sign * off) / lib_v, pt)
        bad = [b for b in _check(damaged, cell, measured) if f" {table} " in b]
        assert bool(bad) == fails, (off, bad)


@pytest.mark.parametrize("kind, table", [("leakage", None), ("capacitance", "rise_capacitance"),
                                         ("energy", "rise_power")])
def test_other_entries_just_past_the_tolerance_fail_just_inside_pass(libs, measured, kind, table):
    rel, _ = getattr(comb.Tols(), kind)
    lib = libs["typ"]
    cell = "lode_nand2_1"
    tran, dc = measured[("typ", cell)]
    for off, fails in ((rel + 0.01, True), (rel - 0.01, False)):
        damaged = copy.deepcopy(lib)
        c = damaged.group("cell", cell)
        if kind == "leakage":
            lp = c.groups("leakage_power")[3]                         # A&B: both inputs high
            st = {"A": 1, "B": 1}
            meas = next(p for s, p, _ in dc if s == st)
            lp.attrs["value"] = repr(float(meas * (1 + off)))
            word = "leakage A&B"
        elif kind == "capacitance":
            pin = c.group("pin", "A")
            meas = max(m.cin["rise"] for it, m in tran.items() if it.related == "A" and it.point == (0.0966, 0.0234))
            pin.attrs["rise_capacitance"] = repr(float(meas * (1 + off)))
            word = "A rise_capacitance"
        else:
            g = _timing(damaged, cell, "A", kind="internal_power")
            (m,) = [m for it, m in tran.items() if it.out and it.related == "A" and it.point == (0.0966, 0.0234)]
            meas = m.energy["rise"]
            _scale(g, table, meas * (1 + off) / _measured_at(g, table, (1, 1)), (1, 1))
            word = "rise_power"
        bad = [b for b in _check(damaged, cell, measured) if word in b]
        assert bool(bad) == fails, (kind, off, bad)


def test_factor_two_is_caught_on_every_entry_kind(libs, measured):
    lib = libs["typ"]
    cell = "lode_nor2_1"
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        damaged = copy.deepcopy(lib)
        _scale(_timing(damaged, cell, "B"), table, 2.0, (1, 1))
        assert any(f" {table} " in b for b in _check(damaged, cell, measured)), table
    for table in ("rise_power", "fall_power"):
        damaged = copy.deepcopy(lib)
        _scale(_timing(damaged, cell, "B", kind="internal_power"), table, 0.5, (0, 0))
        assert any(table in b for b in _check(damaged, cell, measured)), table
    for attr in ("rise_capacitance", "fall_capacitance", "capacitance"):
        damaged = copy.deepcopy(lib)
        pin = damaged.group("cell", cell).group("pin", "B")
        pin.attrs[attr] = repr(2 * float(pin.attrs[attr]))
        assert any(f"B {attr}:" in b for b in _check(damaged, cell, measured)), attr
    damaged = copy.deepcopy(lib)
    damaged.group("cell", cell).attrs["cell_leakage_power"] = repr(2 * lib.group("cell", cell).num("cell_leakage_power"))
    assert any("cell_leakage_power" in b for b in _check(damaged, cell, measured))


def _swap(g: Group, a: str, b: str):
    ga, gb = g.group(a), g.group(b)
    ga.kind, gb.kind = b, a


def test_swapped_rise_and_fall_tables_are_caught(libs, measured):
    """Every timing group of every cell, typ: cell_rise <-> cell_fall swapped must fail unless the two tables
    agree within the tolerance at every measured point (then the swap changes nothing the bench can tell); the
    same for the transitions and the internal power tables. At least one of delay, transition, energy is
    caught for every group."""
    lib = libs["typ"]
    uncaught = []
    for c in bench_cells(lib):
        for pin in lib.group("cell", c).groups("pin"):
            for kind, pairs in (("timing", (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"))),
                                ("internal_power", (("rise_power", "fall_power"),))):
                for k, g in enumerate(pin.groups(kind)):
                    for a, b in pairs:
                        damaged = copy.deepcopy(lib)
                        _swap(damaged.group("cell", c).group("pin", pin.name).groups(kind)[k], a, b)
                        if not _check(damaged, c, measured):
                            uncaught.append((c, g.attr("related_pin"), g.attr("when"), a))
    groups = {u[:3] for u in uncaught}
    caught_somewhere = [g for g in groups if sum(u[:3] == g for u in uncaught) < 3]
    assert len(caught_somewhere) == len(groups), f"swaps not caught in any table: {sorted(set(groups) - set(caught_somewhere))}"


def test_swapped_timing_sense_is_caught(libs, measured):
    lib = libs["typ"]
    for c in bench_cells(lib):
        for pin in lib.group("cell", c).groups("pin"):
            for k, g in enumerate(pin.groups("timing")):
                damaged = copy.deepcopy(lib)
                d = damaged.group("cell", c).group("pin", pin.name).groups("timing")[k]
                d.attrs["timing_sense"] = {"positive_unate": "negative_unate",
                                           "negative_unate": "positive_unate"}[g.attr("timing_sense")]
                assert any("timing_sense" in b or "no timing group covers" in b for b in _check(damaged, c, measured)), \
                    (c, g.attr("related_pin"), g.attr("when"))


def test_best_state_given_for_all_states_is_caught(libs, measured):
    """lode_mux2_1 A1->X: the table of the faster state (A0 = 0) written for both, or one `when` group
    removed and the other's `when` dropped (as the Liberty was before issue 12): both must fail."""
    lib = libs["typ"]
    cell = "lode_mux2_1"
    damaged = copy.deepcopy(lib)
    pin = damaged.group("cell", cell).group("pin", "X")
    fast = _timing(damaged, cell, "A1", "!A0&S")
    slow = _timing(damaged, cell, "A1", "A0&S")
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        slow.group(t).complex["values"] = copy.deepcopy(fast.group(t).complex["values"])
    assert any("A1->X when A0&S cell_fall" in b for b in _check(damaged, cell, measured))
    damaged = copy.deepcopy(lib)
    pin = damaged.group("cell", cell).group("pin", "X")
    pin.children.remove(_timing(damaged, cell, "A1", "A0&S"))
    del _timing(damaged, cell, "A1", "!A0&S").attrs["when"]
    bad = _check(damaged, cell, measured)
    assert any(re.search(r"A1->X cell_fall .*worst of 2 state", b) for b in bad), bad


def test_missing_state_and_wrong_function_are_caught(libs, measured):
    lib = libs["typ"]
    cell = "lode_aoi21_1"
    damaged = copy.deepcopy(lib)
    pin = damaged.group("cell", cell).group("pin", "Y")
    pin.children.remove(next(g for g in pin.groups("timing") if g.attr("related_pin") == "B"))
    assert any("B->Y in state" in b and "no timing group covers it" in b for b in _check(damaged, cell, measured))
    damaged = copy.deepcopy(lib)
    damaged.group("cell", cell).group("pin", "Y").attrs["function"] = "!((A1 | A2) & B)"
    assert any("function says" in b for b in _check(damaged, cell, measured))


def test_the_bench_imports_nothing_from_the_characterizer():
    """Nothing under tests/bench imports lodechain.char (the characterizer) or lodechain.views.ls_char; the
    detector itself is shown to see such an import."""
    pat = re.compile(r"^\s*(from|import)\s+lodechain(\.char|\.views\.ls_char|\.views import ls_char|"
                     r" import char)\b", re.M)
    assert pat.search("from lodechain.char.bench import simulate_arc\n")
    assert pat.search("import lodechain.char.spice as s\n")
    assert pat.search("from lodechain import char\n")
    assert not pat.search("from lodechain.extract import extract\n")
    hits = [f.name for f in (ROOT / "tests" / "bench").glob("*.py") if pat.search(f.read_text())]
    assert not hits, f"tests/bench modules import the characterizer: {hits}"
