"""Issue 12: the independent bench (tests/bench/celem.py) re-measures every Liberty entry of the four C-elements
(lode_cel2, lode_cel3, lode_celcg2, lode_celcg3) at typ and slow on their extracted netlists and finds the
committed Liberty (views/lib, or the folder $LODE_BENCH_LIB) within its tolerances (celem.Tols: 5 % + 1 ps on
delays and transitions, 10 % + 0.02 fJ on energies, 5 % on capacitance and leakage with small floors).

Damaged copies of the Liberty must fail, each beside its undamaged twin that passes on the same measurements:
one cell_fall value x2, cell_rise and cell_fall swapped in one timing group, a timing_sense swapped (a data arc
and the CLK three_state_enable arc), one statetable row changed, one leakage value x2."""
from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from lodechain.extract import extract
from lodechain.views.libparse import parse
from tests.bench import celem

ROOT = Path(__file__).resolve().parents[1]
from conftest import BUILD, PEX  # noqa: E402
LIB = Path(os.environ.get("LODE_BENCH_LIB", ROOT / "views" / "lib"))
LIBS = {"typ": "lode_typ_1p20V_25C.lib", "slow": "lode_slow_1p08V_125C.lib"}
CELLS = ["lode_cel2", "lode_cel3", "lode_celcg2", "lode_celcg3"]
RUNS = BUILD / "bench_celem"


def lib_text(corner: str) -> str:
    return (LIB / LIBS[corner]).read_text()


@pytest.fixture(scope="module")
def netlists(gds_dir):
    return {c: extract(gds_dir / f"{c}.gds", c, PEX) for c in CELLS}


@pytest.fixture(scope="module")
def measured(netlists):
    """(cell, corner) -> celem.Measurements on the committed Liberty's grid and semantics."""
    from conftest import parallel
    libs = {k: parse(lib_text(k)) for k in LIBS}

    def one(job):
        cell, corner = job
        return job, celem.measure(libs[corner], cell, netlists[cell], corner, RUNS / corner)
    return dict(parallel(one, [(c, k) for k in LIBS for c in CELLS]))


def check(text: str, cell: str, corner: str, meas) -> list[str]:
    lib = parse(text)
    cell_g = lib.group("cell", cell)
    return celem.compare(lib, cell_g, celem.semantics(cell_g), meas)


@pytest.mark.parametrize("corner", list(LIBS))
def test_bench_agrees_with_the_liberty(measured, corner):
    text = lib_text(corner)
    bad = [x for c in CELLS for x in check(text, c, corner, measured[(c, corner)])]
    assert not bad, f"{LIB / LIBS[corner]}:\n" + "\n".join(bad)


# ------------------------------------------------------------------ damaged copies
def _cell_span(text: str, cell: str) -> tuple[int, int]:
    a = text.index(f"  cell ({cell}) {{")
    b = text.find("\n  cell (", a + 1)
    return a, (len(text) if b < 0 else b)


def _group_span(text: str, cell: str, related: str) -> tuple[int, int]:
    """The timing group of `cell` with related_pin `related`."""
    a, b = _cell_span(text, cell)
    i = text.index(f'related_pin : "{related}";', text.index("      timing () {", a), b)
    start = text.rindex("      timing () {", a, i)
    end = text.index("\n      }", i) + len("\n      }")
    return start, end


def cell_fall_doubled(text: str) -> str:
    """lode_cel2 A->Y cell_fall at the slowest slew and smallest load x2 (the value the outside check found off)."""
    s, e = _group_span(text, "lode_cel2", "A")
    g = text[s:e]
    t = g.index("cell_fall (")
    rows = g.index("values (", t)
    last_row = g.rindex('"', rows, g.index(");", rows))
    row_start = g.rindex('"', rows, last_row) + 1
    vals = g[row_start:last_row].split(", ")
    vals[0] = f"{float(vals[0]) * 2:.6g}"
    g = g[:row_start] + ", ".join(vals) + g[last_row:]
    return text[:s] + g + text[e:]


def rise_fall_swapped(text: str) -> str:
    """lode_cel3 B->Y: the cell_rise and cell_fall tables exchanged."""
    s, e = _group_span(text, "lode_cel3", "B")
    g = text[s:e].replace("cell_rise (", "@@R@@").replace("cell_fall (", "cell_rise (").replace("@@R@@", "cell_fall (")
    return text[:s] + g + text[e:]


def sense_swapped(cell: str, related: str):
    def damage(text: str) -> str:
        s, e = _group_span(text, cell, related)
        g = text[s:e]
        assert "timing_sense : negative_unate;" in g
        return text[:s] + g.replace("timing_sense : negative_unate;", "timing_sense : positive_unate;") + text[e:]
    damage.__name__ = f"sense_swapped_{cell}_{related}"
    return damage


def statetable_row_changed(text: str) -> str:
    """lode_cel2: the hold row 'L H : - : N' made 'L H : - : H' (A = 0, B = 1 would drive Y = 1)."""
    a, b = _cell_span(text, "lode_cel2")
    c = text[a:b]
    assert "L H : - : N" in c
    return text[:a] + c.replace("L H : - : N", "L H : - : H", 1) + text[b:]


def leakage_doubled(text: str) -> str:
    """lode_celcg2: the first leakage_power value x2."""
    a, b = _cell_span(text, "lode_celcg2")
    c = text[a:b]
    m = re.search(r"(leakage_power \(\) \{\s*when : \"[^\"]*\";\s*value : )([-\d.e+]+)", c)
    c = c[:m.start(2)] + f"{float(m.group(2)) * 2:.6g}" + c[m.end(2):]
    return text[:a] + c + text[b:]


DAMAGES = [(cell_fall_doubled, "lode_cel2", "cell_fall"),
           (rise_fall_swapped, "lode_cel3", "cell_"),
           (sense_swapped("lode_cel2", "B"), "lode_cel2", "timing_sense"),
           (sense_swapped("lode_celcg2", "CLK"), "lode_celcg2", "timing_sense"),
           (leakage_doubled, "lode_celcg2", "leakage")]


@pytest.mark.parametrize("corner", list(LIBS))
@pytest.mark.parametrize("damage,cell,what", DAMAGES, ids=[d[0].__name__ for d in DAMAGES])
def test_damaged_liberty_fails_beside_its_twin(measured, damage, cell, what, corner):
    text = lib_text(corner)
    damaged = damage(text)
    assert damaged != text
    twin = check(text, cell, corner, measured[(cell, corner)])
    bad = check(damaged, cell, corner, measured[(cell, corner)])
    assert not twin, "\n".join(twin)
    assert any(what in x for x in bad), bad


def test_damaged_statetable_fails_beside_its_twin(measured, netlists):
    """The semantics come from the Liberty: a changed statetable row changes the states the bench walks and
    measures, so the damaged copy is measured anew (lode_cel2, typ)."""
    text = lib_text("typ")
    damaged = statetable_row_changed(text)
    twin = check(text, "lode_cel2", "typ", measured[("lode_cel2", "typ")])
    assert not twin, "\n".join(twin)
    lib = parse(damaged)
    try:
        bad = check(damaged, "lode_cel2", "typ",
                    celem.measure(lib, "lode_cel2", netlists["lode_cel2"], "typ", RUNS / "damaged"))
    except celem.sim.BenchError as e:      # the bench stops where the cell does not do what the table says
        bad = [str(e)]
    assert bad and any("statetable" in x or "walk" in x or "driven" in x for x in bad), bad
